`timescale 1ns/1ps

// +step: the settle bench's step, written every 0.05 ns through the amplification phase
// +sine: a coherent sine, written at the read instant of every sample
// +record=FILE names the record written; model_step.txt or model_sine.txt unless given
// FAST = 1 runs the model in fast mode at 20 MS/s
// PIN: how the pin fast is driven, 0 tied to the constant FAST != 0, 1 from a
// variable that holds that level from time zero, 2 from a variable that is x
// until 1 ns
module model_tb;

    parameter real VDDA_V = 1.2;
    parameter real CS_OVER_CU = 500.0;
    parameter real CF_MAIN_OVER_CU = 482.5;
    parameter real GAIN_ERROR = 0.0;
    parameter real OFFSET_V = 0.0;
    parameter real MEMORY = 0.0;
    parameter real DELAY_NS = 1.0;
    parameter real SLEW_V_PER_NS = 0.1;
    parameter real TAU_NS = 3.0;
    parameter real GAIN_ERROR_FAST = 0.0;
    parameter real OFFSET_FAST_V = 0.0;
    parameter real MEMORY_FAST = 0.0;
    parameter real DELAY_FAST_NS = 1.0;
    parameter real SLEW_FAST_V_PER_NS = 0.2;
    parameter real TAU_FAST_NS = 1.5;
    parameter integer FAST = 0;
    parameter integer PIN = 0;
    parameter real NOISE_VRMS = 0.0;
    parameter integer NOISE_SEED = 1;
    parameter real DROOP_V_PER_US = 0.0;
    parameter integer CODE = 16;

    // step levels and the phase in which the step is sampled
    parameter real STEP_FROM_V = -0.225;
    parameter real STEP_TO_V = 0.225;
    parameter integer STEP_SAMPLE = 12;

    // sine: cycles in the record, samples, amplitude, samples dropped first
    parameter integer SINE_CYCLES = 67;
    parameter integer SINE_SAMPLES = 1024;
    parameter real SINE_AMPLITUDE_V = 0.178;
    parameter integer SINE_SKIP = 4;

    // period and the sar's read instant after the phi2 edge
    localparam real PERIOD_NS = FAST ? 50.0 : 100.0;
    localparam real READ_NS = FAST ? 22.5 : 45.0;
    localparam real PHASE_NS = PERIOD_NS / 2.0 - 2.0;
    localparam real EDGE_NS = PERIOD_NS / 2.0 + 0.75;

    logic phi1 = 1'b0;
    logic phi2 = 1'b0;
    logic hold_req = 1'b0;
    logic rst_n = 1'b0;
    logic held;
    real vin_v = 0.0;
    real voutp, voutn;
    real vinp, vinn;

    assign vinp = VDDA_V / 2.0 + vin_v / 2.0;
    assign vinn = VDDA_V / 2.0 - vin_v / 2.0;

    logic fast_held = FAST != 0;
    logic fast_late;
    initial #1 fast_late = FAST != 0;
    wire fast_pin = PIN == 0 ? FAST != 0 : PIN == 1 ? fast_held : fast_late;

    sc_gain_stage_model #(
        .VDDA_V(VDDA_V),
        .CS_OVER_CU(CS_OVER_CU),
        .CF_MAIN_OVER_CU(CF_MAIN_OVER_CU),
        .GAIN_ERROR(GAIN_ERROR),
        .OFFSET_V(OFFSET_V),
        .MEMORY(MEMORY),
        .DELAY_NS(DELAY_NS),
        .SLEW_V_PER_NS(SLEW_V_PER_NS),
        .TAU_NS(TAU_NS),
        .GAIN_ERROR_FAST(GAIN_ERROR_FAST),
        .OFFSET_FAST_V(OFFSET_FAST_V),
        .MEMORY_FAST(MEMORY_FAST),
        .DELAY_FAST_NS(DELAY_FAST_NS),
        .SLEW_FAST_V_PER_NS(SLEW_FAST_V_PER_NS),
        .TAU_FAST_NS(TAU_FAST_NS),
        .NOISE_VRMS(NOISE_VRMS),
        .NOISE_SEED(NOISE_SEED),
        .DROOP_V_PER_US(DROOP_V_PER_US)
    ) stage (
        .vinp(vinp),
        .vinn(vinn),
        .voutp(voutp),
        .voutn(voutn),
        .phi1(phi1),
        .phi2(phi2),
        .hold_req(hold_req),
        .rst_n(rst_n),
        .trim(CODE[4:0]),
        .fast(fast_pin),
        .held(held)
    );

    // bench phases at their 50% points, 2 ns gaps
    initial begin
        #0.75;
        forever begin
            phi1 = 1'b1;
            #(PHASE_NS) phi1 = 1'b0;
            #2  phi2 = 1'b1;
            #(PHASE_NS) phi2 = 1'b0;
            #2;
        end
    end

    initial #21 rst_n = 1'b1;

    integer out;
    real t;
    string record;

    initial begin
        if ($test$plusargs("step")) begin
            if (!$value$plusargs("record=%s", record))
                record = "model_step.txt";
            out = $fopen(record, "w");
            vin_v = STEP_FROM_V;
            #((STEP_SAMPLE - 0.25) * PERIOD_NS) vin_v = STEP_TO_V;
            #(0.25 * PERIOD_NS + EDGE_NS);
            repeat ($rtoi(PHASE_NS / 0.05) + 1) begin
                $fwrite(out, "%.6f %.9e\n", $realtime - (STEP_SAMPLE * PERIOD_NS + EDGE_NS), voutp - voutn);
                #0.05;
            end
            $fclose(out);
            $finish;
        end else if ($test$plusargs("sine")) begin
            if (!$value$plusargs("record=%s", record))
                record = "model_sine.txt";
            out = $fopen(record, "w");
            fork
                forever begin
                    t = $realtime;
                    vin_v = SINE_AMPLITUDE_V * $sin(2.0 * 3.14159265358979 * SINE_CYCLES * t
                                                   / (SINE_SAMPLES * PERIOD_NS));
                    #0.05;
                end
                begin
                    #(SINE_SKIP * PERIOD_NS + EDGE_NS + READ_NS);
                    repeat (SINE_SAMPLES) begin
                        $fwrite(out, "%.9e\n", voutp - voutn);
                        #(PERIOD_NS);
                    end
                    $fclose(out);
                    $finish;
                end
            join
        end else begin
            $display("model_tb: give +step or +sine");
            $fatal(1);
        end
    end

endmodule
