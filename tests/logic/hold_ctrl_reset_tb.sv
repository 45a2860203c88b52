`timescale 1ns/1ps

module hold_ctrl_reset_tb;

    logic phi1;
    logic phi2;
    logic hold_req;
    logic rst_n;
    logic [4:0] trim = 5'd16;
    logic held;
    real vinp;
    real vinn;
    real voutp;
    real voutn;

    sc_gain_stage_model dut (
        .vinp(vinp),
        .vinn(vinn),
        .voutp(voutp),
        .voutn(voutn),
        .phi1(phi1),
        .phi2(phi2),
        .hold_req(hold_req),
        .rst_n(rst_n),
        .trim(trim),
        .fast(1'b0),
        .held(held)
    );

    wire freeze = dut.logic_block.freeze;

    localparam int TRIALS = 16;
    localparam int PERIODS = 5;

    integer seed = 20240611;
    integer input_seed = 20261225;
    int unknowns = 0;
    int checks = 0;
    bit counting = 1'b0;

    function automatic int pick(input int range);
        pick = {$random(seed)} % range;
    endfunction

    // a real output is unknown when it is NaN or outside the supply
    function automatic bit known_v(input real v);
        return v == v && v >= 0.0 && v <= dut.VDDA_V;
    endfunction

    task automatic unknown(input string what);
        unknowns++;
        $display("FAIL at %0.2f ns: %s unknown (freeze=%b held=%b voutp=%0.6f V voutn=%0.6f V)",
                 $realtime, what, freeze, held, voutp, voutn);
    endtask

    task automatic sample_outputs;
        checks++;
        if ($isunknown(freeze)) unknown("freeze");
        if ($isunknown(held)) unknown("held");
        if (!known_v(voutp)) unknown("voutp");
        if (!known_v(voutn)) unknown("voutn");
    endtask

    // a random differential input, one of 41 levels within the 0.2 V of
    // full scale, on a common mode of vdda/2; a seed of its own leaves the
    // logic's inputs as they were
    task automatic drive_input;
        real v;
        v = 0.2 * (int'({$random(input_seed)} % 41) - 20) / 20.0;
        vinp = dut.VDDA_V / 2.0 + v / 2.0;
        vinn = dut.VDDA_V / 2.0 - v / 2.0;
    endtask

    // sample the outputs 1 ns after every later phase edge
    always @(posedge phi1 or posedge phi2)
        if (counting) begin
            #1;
            sample_outputs();
        end

    task automatic run_clocks(input int periods);
        repeat (periods) begin
            #1  phi1 = 1'b1;
            #48 phi1 = 1'b0;
            #2  phi2 = 1'b1;
            #48 phi2 = 1'b0;
            #1;
        end
    endtask

    initial begin
        for (int trial = 0; trial < TRIALS; trial++) begin
            // unknown inputs and, after the first trial, unknown state again
            {phi1, phi2, hold_req, rst_n} = 4'bxxxx;
            drive_input();
            if (trial > 0) begin
                force dut.logic_block.ready = 1'bx;
                force dut.logic_block.request = 1'bx;
                force dut.logic_block.freeze = 1'bx;
                force dut.logic_block.settled = 1'bx;
                #1;
                release dut.logic_block.ready;
                release dut.logic_block.request;
                release dut.logic_block.freeze;
                release dut.logic_block.settled;
            end

            // reset asserted, then the inputs settle one by one in random order
            #(1 + pick(20)) rst_n = 1'b0;
            fork
                #(1 + pick(40)) hold_req = pick(2);
                #(1 + pick(40)) phi1 = 1'b0;
                #(1 + pick(40)) phi2 = 1'b0;
            join
            if (pick(2)) begin
                phi1 = 1'b1;
                #(1 + pick(30)) phi1 = 1'b0;
            end else begin
                phi2 = 1'b1;
                #(1 + pick(30)) phi2 = 1'b0;
            end

            // clocks run, reset released somewhere in the first period
            fork
                run_clocks(PERIODS);
                begin
                    #(1 + pick(99)) rst_n = 1'b1;
                    @(posedge phi2);
                    #1;
                    sample_outputs();
                    counting = 1'b1;
                end
                begin
                    #(60 + pick(200)) hold_req = pick(2);
                end
                begin
                    #(1 + {$random(input_seed)} % 400) drive_input();
                end
            join
            #2 counting = 1'b0;
        end

        // every trial must have been sampled at least twice
        if (checks < 2 * TRIALS) begin
            $display("FAIL: only %0d samples taken", checks);
            unknowns += 2 * TRIALS - checks;
        end
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
