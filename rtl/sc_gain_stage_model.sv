`timescale 1ns/1ps

// What the model leaves out: the common-mode loop (the output common mode is
// vdda/2 at every instant), the sampler's nonlinearity and its charge
// injection beyond the offset, the ota's nonlinearity beyond the gain error at
// the dc levels where that was measured, the feedforward kick at the start of
// the amplification phase and the outputs' drift in the sampling phase. A
// slow tail of the transistors' settling (the gain-boost doublet at ss_cold)
// is not modelled either.
//
// The model bench measured its agreement with the transistors only on the
// settle bench's step (-0.45 V to +0.45 V differential output, code 16), at
// the read instant and over 40 to 47.5 ns after the phi2 edge, and in fast
// mode at 20 MS/s over 20 to 22.5 ns, with the pin fast tied to a constant.
// At 10 MS/s it also reads 45 ns with the pin driven low from a testbench
// variable, set at time zero or x until 1 ns.
//
// The defaults are the typical corner's, as the model bench printed them in a
// signoff sim run at tt with the extracted core and the capacitors of Noise
// margin against settling (design failures), before the sampler's switches
// were widened.
// The model bench sets every parameter but the droop from its own transistor
// runs at each corner. The droop is not measured there: its default is the
// hold bench's 0.0059 mV over 10 us at ff_hot in the whole CI run of commit
// 5535790, and the model bench leaves it at 0, because its runs hold for less
// than 1 us.
module sc_gain_stage_model #(
    parameter real VDDA_V = 1.2,

    // closed-loop gain (1 + cs/cf(code)) * (1 - gain_error), cf(code) = cf_main + code * cu
    parameter real CS_OVER_CU = 427.47,
    parameter real CF_MAIN_OVER_CU = 410.68,
    parameter real GAIN_ERROR = 9.09e-4,

    // differential output offset, added to every sample
    parameter real OFFSET_V = 8.2e-6,

    // share of the previous sample's distance from the new one that the new one keeps
    parameter real MEMORY = 0.88e-4,

    // dead time after phi2g rises, slew rate and closed-loop time constant
    parameter real DELAY_NS = 2.56,
    parameter real SLEW_V_PER_NS = 0.0815,
    parameter real TAU_NS = 2.61,

    // the same in fast mode, the 20 MS/s bias, from the model bench at 20 MS/s
    // at tt in the whole CI run of commit 6a37fe8
    parameter real GAIN_ERROR_FAST = 8.23e-4,
    parameter real OFFSET_FAST_V = 9.4e-6,
    parameter real MEMORY_FAST = 1.56e-4,
    parameter real DELAY_FAST_NS = 2.33,
    parameter real SLEW_FAST_V_PER_NS = 0.1433,
    parameter real TAU_FAST_NS = 1.70,

    // input-referred sampled noise of both phases, one gaussian draw a sample,
    // off unless set (94.3e-6 at tt)
    parameter real NOISE_VRMS = 0.0,
    // off unless set (102.3e-6 at tt, 27 C, from the noise20 bench of the same run)
    parameter real NOISE_FAST_VRMS = 0.0,
    parameter integer NOISE_SEED = 1,

    // change of the differential output while phi2g is high
    parameter real DROOP_V_PER_US = 0.59e-6,

    // output update interval in the amplification phase
    parameter real STEP_NS = 0.05
) (
    input  real        vinp,
    input  real        vinn,
    output real        voutp,
    output real        voutn,
    input  logic       phi1,
    input  logic       phi2,
    input  logic       hold_req,
    input  logic       rst_n,
    input  logic [4:0] trim,
    input  logic       fast,
    output logic       held
);

    logic freeze;

    hold_ctrl logic_block (
        .phi1(phi1),
        .phi2(phi2),
        .hold_req(hold_req),
        .rst_n(rst_n),
        .freeze(freeze),
        .held(held)
    );

    // gated phases as the phase generator forms them
    wire phi1e = phi1 & ~freeze;
    wire phi2g = phi2 | freeze;

    real sampled_v = 0.0;
    real start_v = 0.0;
    real target_v = 0.0;
    real vout_v = 0.0;
    realtime phase_start = 0.0;
    integer noise_state = NOISE_SEED;

    // parameters of the bias mode, taken at each phase edge
    wire fast_mode = fast === 1'b1;

    function automatic real closed_loop_gain(input logic [4:0] code, input real gain_error);
        real cf_over_cu;
        cf_over_cu = CF_MAIN_OVER_CU + code;
        return (1.0 + CS_OVER_CU / cf_over_cu) * (1.0 - gain_error);
    endfunction

    function automatic real gaussian_v(input real rms_v);
        return rms_v * $dist_normal(noise_state, 0, 1_000_000) / 1.0e6;
    endfunction

    // output after t ns of amplification: dead time, slew while the error exceeds
    // the linear range slew * tau, then exponential
    function automatic real response_v(input real start, input real target, input real t_ns,
                                       input real delay_ns, input real slew_v_per_ns, input real tau_ns);
        real error_v;
        real linear_v;
        real slew_ns;
        real direction;
        real t;

        t = t_ns - delay_ns;
        error_v = target - start;
        linear_v = slew_v_per_ns * tau_ns;
        direction = error_v < 0.0 ? -1.0 : 1.0;

        if (t <= 0.0)
            return start;

        if (direction * error_v <= linear_v)
            return target - error_v * $exp(-t / tau_ns);

        slew_ns = (direction * error_v - linear_v) / slew_v_per_ns;
        if (t < slew_ns)
            return start + direction * slew_v_per_ns * t;
        return target - direction * linear_v * $exp(-(t - slew_ns) / tau_ns);
    endfunction

    // continuous assignments, which hold their value from time zero on and
    // follow every change of the pin, however the pin is driven
    real noise_vrms, gain_error, offset_v, memory, delay_ns, slew_v_per_ns, tau_ns;
    assign noise_vrms = fast_mode ? NOISE_FAST_VRMS : NOISE_VRMS;
    assign gain_error = fast_mode ? GAIN_ERROR_FAST : GAIN_ERROR;
    assign offset_v = fast_mode ? OFFSET_FAST_V : OFFSET_V;
    assign memory = fast_mode ? MEMORY_FAST : MEMORY;
    assign delay_ns = fast_mode ? DELAY_FAST_NS : DELAY_NS;
    assign slew_v_per_ns = fast_mode ? SLEW_FAST_V_PER_NS : SLEW_V_PER_NS;
    assign tau_ns = fast_mode ? TAU_FAST_NS : TAU_NS;

    // bottom-plate sample, taken when the top-plate switches open
    always @(negedge phi1e)
        if (phi1e === 1'b0)
            sampled_v = (vinp - vinn) + (noise_vrms > 0.0 ? gaussian_v(noise_vrms) : 0.0);

    // amplification, and hold while freeze keeps phi2g high
    always @(posedge phi2g)
        if (phi2g === 1'b1) begin
            phase_start = $realtime;
            start_v = vout_v;
            target_v = closed_loop_gain(trim, gain_error) * sampled_v + offset_v;
            target_v = target_v + memory * (start_v - target_v);
            while (phi2g === 1'b1) begin
                vout_v = response_v(start_v, target_v, $realtime - phase_start, delay_ns, slew_v_per_ns, tau_ns)
                         + DROOP_V_PER_US * ($realtime - phase_start) / 1000.0;
                #(STEP_NS);
            end
        end

    always @(vout_v) begin
        voutp = VDDA_V / 2.0 + vout_v / 2.0;
        voutn = VDDA_V / 2.0 - vout_v / 2.0;
    end

    initial begin
        voutp = VDDA_V / 2.0;
        voutn = VDDA_V / 2.0;
    end

endmodule
