`timescale 1ns/1ps

module hold_ctrl_tb;

    // model parameters that the bench sets: an offset near the 3.5 mV sigma
    // of the untrimmed stage, a gain error of 0.03% and a droop of half the
    // 0.4 mV limit over a 10 us read, so that the read sees the output move.
    // The expected outputs read these back from the model.
    localparam real OFFSET_V = 0.0035;
    localparam real GAIN_ERROR = 0.0003;
    localparam real DROOP_V_PER_US = 2.0e-5;
    localparam logic [4:0] TRIM = 5'd16;

    // a settled output lies within 0.05% of the 0.8 V full scale of the
    // expected one, and the held output moves at most 0.4 mV in a 10 us read
    localparam real FULL_SCALE_V = 0.8;
    localparam real BAND_V = 0.0005 * FULL_SCALE_V;
    localparam real READ_MOVE_V = 0.4e-3;
    localparam real READ_NS = 10_000.0;
    localparam real READ_STEP_NS = 10.0;

    logic phi1 = 1'b0;
    logic phi2 = 1'b0;
    logic hold_req = 1'b0;
    logic rst_n;
    logic [4:0] trim = TRIM;
    logic held;
    real vinp;
    real vinn;
    real voutp;
    real voutn;

    sc_gain_stage_model #(
        .GAIN_ERROR(GAIN_ERROR),
        .OFFSET_V(OFFSET_V),
        .DROOP_V_PER_US(DROOP_V_PER_US)
    ) dut (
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

    // the logic's freeze and the gated phases of the model
    wire freeze = dut.logic_block.freeze;
    wire phi1e = dut.phi1e;
    wire phi2g = dut.phi2g;

    int failures = 0;
    int checks = 0;
    int output_checks = 0;

    function automatic real vout();
        return voutp - voutn;
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.2f ns: %s (freeze=%b held=%b phi1e=%b phi2g=%b vout=%0.6f V)",
                     $realtime, what, freeze, held, phi1e, phi2g, vout());
        end
    endtask

    task automatic expect_state(input logic freeze_value, input logic held_value, input string what);
        check(freeze === freeze_value && held === held_value, what);
    endtask

    // tester levels: 41 differential inputs 10 mV apart within the 0.2 V
    // input of full scale, in an order in which neighbours lie far apart
    function automatic real level_v(input int n);
        return 0.2 * (((n * 13) % 41) - 20) / 20.0;
    endfunction

    // closed-loop gain and offset from the model's own parameters
    function automatic real expected_v(input int n);
        real gain;
        gain = (1.0 + dut.CS_OVER_CU / (dut.CF_MAIN_OVER_CU + trim)) * (1.0 - dut.GAIN_ERROR);
        return gain * level_v(n) + dut.OFFSET_V;
    endfunction

    // a NaN output fails both comparisons
    task automatic check_output(input int n, input real band, input string what);
        real error;
        error = vout() - expected_v(n);
        output_checks++;
        check(error <= band && error >= -band,
              $sformatf("%s: %0.6f V, expected %0.6f V for level %0d", what, vout(), expected_v(n), n));
    endtask

    // clocks, 100 ns period, 48 ns phases, 2 ns gaps
    // The edge times are stored before each edge so that monitors can compare
    // against them without racing the clock process.
    bit clocks_on = 1'b0;
    realtime phi1_rise = -1.0;
    realtime phi1_fall = -1.0;
    realtime phi2_rise = -1.0;
    realtime phi2_fall = -1.0;

    initial begin
        wait (clocks_on);
        forever begin
            #1  phi1_rise = $realtime;
            phi1 = 1'b1;
            #48 phi1_fall = $realtime;
            phi1 = 1'b0;
            #2  phi2_rise = $realtime;
            phi2 = 1'b1;
            #48 phi2_fall = $realtime;
            phi2 = 1'b0;
            #1;
        end
    end

    task automatic at_phi1;
        @(posedge phi1);
        #1;
    endtask

    task automatic at_phi2;
        @(posedge phi2);
        #1;
    endtask

    // tester model
    // A sample counts as fresh only when phi1e was high for a whole phi1
    // phase while the tester held its level. held must consume one. The
    // tester's differential input sits on a common mode of vdda/2.
    int level = 0;
    int sampled = -1;
    int start_level = 0;
    bit whole = 1'b0;
    bit fresh = 1'b0;
    int held_rises = 0;
    int expected_rises = 0;

    initial
        forever begin
            vinp = dut.VDDA_V / 2.0 + level_v(level) / 2.0;
            vinn = dut.VDDA_V / 2.0 - level_v(level) / 2.0;
            @(level);
        end

    always @(posedge phi1e)
        if (phi1e === 1'b1) begin
            whole = ($realtime == phi1_rise);
            check(whole, "phi1e rose inside phi1 (runt sample)");
            start_level = level;
        end

    // the model takes its sample where phi1e falls
    int sample_level = -1;

    always @(negedge phi1e)
        if (phi1e === 1'b0 && $realtime > 0) begin
            check(phi1 === 1'b0, "phi1e cut short inside phi1 (runt sample)");
            if (whole && phi1 === 1'b0 && level == start_level) begin
                fresh = 1'b1;
                sampled = level;
            end
            whole = 1'b0;
            sample_level = level;
        end

    always @(negedge rst_n)
        fresh = 1'b0;

    // edge monitors
    always @(freeze)
        if ($realtime > 0 && !$isunknown(freeze))
            check($realtime == phi2_rise, "freeze changed away from a phi2 rising edge");

    always @(phi2g)
        if ($realtime > 0 && !$isunknown(phi2g))
            check(phi2g ? $realtime == phi2_rise : $realtime == phi2_fall,
                  "phi2g moved away from a phi2 edge");

    // every amplification phase, frozen or not, ends on the gain times the
    // model's last sample plus offset, and the droop since phi2g rose
    realtime phi2g_rise = 0.0;

    always @(posedge phi2g)
        if (phi2g === 1'b1)
            phi2g_rise = $realtime;

    always @(posedge phi2) begin
        #46;
        if (sample_level >= 0)
            check_output(sample_level,
                         BAND_V + (dut.DROOP_V_PER_US < 0.0 ? -1.0 : 1.0) * dut.DROOP_V_PER_US
                                  * ($realtime - phi2g_rise) / 1000.0,
                         "amplification phase does not end on the gain times the sample plus offset");
    end

    real worst_held_error_v = 0.0;

    always @(posedge held)
        if (held === 1'b1) begin
            held_rises++;
            check($realtime == phi1_rise, "held rose away from a phi1 rising edge");
            check(freeze === 1'b1, "held rose without freeze");
            check(fresh, "held rose before a fresh sampling phase");
            check(sampled == level, "held marks a sample of an old level");
            check_output(level, BAND_V, "held rose on an output that is not the gain times the level plus offset");
            if ((vout() - expected_v(level)) ** 2 > worst_held_error_v ** 2)
                worst_held_error_v = vout() - expected_v(level);
            fresh = 1'b0;
        end

    always @(negedge held)
        if (held === 1'b0 && $realtime > 0)
            check(rst_n === 1'b0 || ($realtime == phi2_rise && freeze === 1'b0),
                  "held fell without reset or release of freeze");

    // read: from held rising, the output every 10 ns for 10 us or until held
    // falls, against its value at held
    int whole_reads = 0;
    real worst_read_move_v = 0.0;

    always @(posedge held)
        if (held === 1'b1) begin : read
            realtime start;
            real start_v;
            real move_v;
            start = $realtime;
            start_v = vout();
            while (held === 1'b1 && $realtime - start < READ_NS) begin
                #(READ_STEP_NS);
                if (held === 1'b1) begin
                    move_v = vout() - start_v;
                    check(move_v <= READ_MOVE_V && move_v >= -READ_MOVE_V,
                          $sformatf("held output moved %0.4f mV in the read", move_v * 1000.0));
                    if (move_v ** 2 > worst_read_move_v ** 2)
                        worst_read_move_v = move_v;
                end
            end
            if ($realtime - start >= READ_NS)
                whole_reads++;
        end

    // release
    // hold_req falls in phi2, so freeze and held hold through the phi1 edge
    // that sees it and clear on the next phi2 rising edge. The tester then
    // moves to a new level, which the next sampling phase takes and the
    // next amplification phase amplifies.
    task automatic release_hold(input int next_level, input string what);
        @(posedge phi2);
        #20 hold_req = 1'b0;
        at_phi1;
        expect_state(1'b1, 1'b1, {what, ": hold dropped before the phi2 edge"});
        at_phi2;
        expect_state(1'b0, 1'b0, {what, ": freeze and held not cleared together on the phi2 edge"});
        level = next_level;
        at_phi1;
        check(phi1e === 1'b1, {what, ": no sampling phase after release"});
        @(posedge phi2);
        #47 check_output(next_level, BAND_V, {what, ": the amplification phase after release missed the fresh sample"});
    endtask

    // request while the input steps
    // The tester moves the input to a new level 10 ns into every phi2 phase
    // until the stage freezes, so a sample taken a period early or late holds
    // another level than the one of the first sampling phase that starts
    // after the request. delay counts from a phi1 rising edge.
    task automatic stepped_request(input realtime delay, input int first, input string what);
        int next;
        int expected;
        next = first;
        @(posedge phi2);
        #10 level = next++;
        @(posedge phi1);
        fork
            begin
                #(delay) hold_req = 1'b1;
                @(posedge phi1);
                expected = level;
                #1 expect_state(1'b0, 1'b0, {what, ": frozen before the sampling phase after the request"});
                check(phi1e === 1'b1, {what, ": no sampling phase after the request"});
                at_phi2;
                expect_state(1'b1, 1'b0, {what, ": not frozen after the amplification phase of that sample"});
                at_phi1;
                expect_state(1'b1, 1'b1, {what, ": no held"});
                // a late held too must hold that sample
                for (int n = 0; n < 3 && held !== 1'b1; n++)
                    at_phi1;
                check_output(expected, BAND_V,
                             {what, ": held output is not the sample of the first sampling phase after the request"});
            end
            repeat (3) begin
                @(posedge phi2);
                #10 if (freeze === 1'b0) level = next++;
            end
        join
        expected_rises++;
    endtask

    // reset from a hold
    // rst_n falls offset ns after a phi1 rising edge and stays low for width
    // ns, and the tester moves to a new level with it. hold_req stays high,
    // so held must come back within five periods on a fresh sample of the
    // new level, which the held monitor checks.
    task automatic reset_in_hold(input realtime offset, input realtime width, input int next_level);
        int rises;
        string what;
        what = $sformatf("reset at %0.1f ns for %0.1f ns in hold", offset, width);
        rises = held_rises;
        @(posedge phi1);
        #(offset) rst_n = 1'b0;
        level = next_level;
        #(width) rst_n = 1'b1;
        check(!$isunknown(freeze) && !$isunknown(held), {what, ": unknown freeze or held"});
        for (int n = 0; n < 5 && held !== 1'b1; n++)
            at_phi1;
        expect_state(1'b1, 1'b1, {what, ": no held within five periods"});
        check(held_rises == rises + 1, {what, ": held did not rise exactly once"});
        expected_rises++;
    endtask

    // reset while sampling
    // hold_req is low and the input steps each period; the stage must keep
    // sampling and amplifying whole phases through the reset, which the
    // edge and output monitors check.
    task automatic reset_in_sampling(input realtime offset, input realtime width, input int first);
        string what;
        what = $sformatf("reset at %0.1f ns for %0.1f ns while sampling", offset, width);
        @(posedge phi1);
        fork
            #(offset) rst_n = 1'b0;
            #(offset + width) rst_n = 1'b1;
            begin
                for (int n = 0; n < 3; n++) begin
                    @(posedge phi2);
                    #10 level = first + n;
                end
            end
        join
        expect_state(1'b0, 1'b0, {what, ": froze without a request"});
    endtask

    // resets start in phi1, in the gap after it, in phi2 and in the gap
    // after it, and last 1 ns, 20 ns or 150 ns
    function automatic realtime reset_offset(input int i);
        case (i)
            0: return 10.0;
            1: return 48.5;
            2: return 60.0;
            default: return 98.5;
        endcase
    endfunction

    function automatic realtime reset_width(input int j);
        case (j)
            0: return 1.0;
            1: return 20.0;
            default: return 150.0;
        endcase
    endfunction

    initial begin
        // power-up with the freeze flop at 1 and hold_req high
        hold_req = 1'b1;
        level = 1;
        force dut.logic_block.freeze = 1'b1;
        #1 release dut.logic_block.freeze;
        rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #20 expect_state(1'b1, 1'b0, "power-up: held set before the clocks start");
        clocks_on = 1'b1;
        at_phi1;
        expect_state(1'b1, 1'b0, "power-up: first phi1");
        check(phi1e === 1'b0, "power-up: sampled while frozen");
        at_phi2;
        expect_state(1'b0, 1'b0, "power-up: freeze kept by the first phi2 edge");
        at_phi1;
        expect_state(1'b0, 1'b0, "power-up: sampling phase");
        check(phi1e === 1'b1, "power-up: no sampling phase");
        at_phi2;
        expect_state(1'b1, 1'b0, "power-up: no freeze after the fresh sample");
        at_phi1;
        expect_state(1'b1, 1'b1, "power-up: no held after the fresh sample");

        // release, to a new level
        release_hold(7, "release");
        at_phi1;

        // normal freeze, hold_req rising just after a phi1 edge
        #10 hold_req = 1'b1;
        level = 2;
        at_phi2;
        expect_state(1'b0, 1'b0, "freeze: set before a phi1 edge saw hold_req");
        at_phi1;
        expect_state(1'b0, 1'b0, "freeze: set early");
        check(phi1e === 1'b1, "freeze: no sampling phase before the freeze");
        at_phi2;
        expect_state(1'b1, 1'b0, "freeze: not set on the phi2 edge after the sampling phase");
        at_phi1;
        expect_state(1'b1, 1'b1, "freeze: held not set on the following phi1 edge");
        repeat (3) begin
            at_phi2;
            expect_state(1'b1, 1'b1, "freeze: hold not kept");
            check(phi2g === 1'b1, "freeze: phi2g low in hold");
            at_phi1;
            expect_state(1'b1, 1'b1, "freeze: hold not kept");
            check(phi1e === 1'b0, "freeze: sampling in hold");
        end

        // release again, then a short hold_req pulse between phi1 edges
        hold_req = 1'b0;
        at_phi1;
        expect_state(1'b1, 1'b1, "release: hold dropped before the phi2 edge");
        at_phi2;
        expect_state(1'b0, 1'b0, "release: freeze not cleared");
        #10 hold_req = 1'b1;
        #10 hold_req = 1'b0;
        repeat (3) begin
            at_phi1;
            expect_state(1'b0, 1'b0, "short pulse: a pulse missing every phi1 edge froze the stage");
            at_phi2;
            expect_state(1'b0, 1'b0, "short pulse: a pulse missing every phi1 edge froze the stage");
        end

        // short hold_req pulse across a phi1 edge holds for exactly one period
        @(negedge phi2);
        #1 hold_req = 1'b1;
        #5 hold_req = 1'b0;
        at_phi2;
        expect_state(1'b1, 1'b0, "short pulse: no freeze after a pulse across phi1");
        at_phi1;
        expect_state(1'b1, 1'b1, "short pulse: no held after a pulse across phi1");
        at_phi2;
        expect_state(1'b0, 1'b0, "short pulse: hold kept after the pulse ended");
        at_phi1;
        expect_state(1'b0, 1'b0, "short pulse: hold resumed");
        check(phi1e === 1'b1, "short pulse: no sampling phase after the pulse");

        // freeze, then a low hold_req pulse across a phi1 edge
        // The tester moves to a new level once held has fallen, so the next
        // held must mark a sample of that level.
        hold_req = 1'b1;
        level = 3;
        at_phi2;
        at_phi1;
        at_phi2;
        at_phi1;
        expect_state(1'b1, 1'b1, "low pulse: no hold to start from");
        @(negedge phi2);
        #1 hold_req = 1'b0;
        at_phi1;
        expect_state(1'b1, 1'b1, "low pulse: hold dropped in phi1");
        at_phi2;
        expect_state(1'b0, 1'b0, "low pulse: held not cleared on the phi2 edge");
        level = 4;
        hold_req = 1'b1;
        at_phi1;
        expect_state(1'b0, 1'b0, "low pulse: refrozen without a sample");
        check(phi1e === 1'b1, "low pulse: no sampling phase between holds");
        at_phi2;
        expect_state(1'b1, 1'b0, "low pulse: no freeze after the sample");
        at_phi1;
        expect_state(1'b1, 1'b1, "low pulse: no held after the sample");

        // reset in phi1 while held
        #9 rst_n = 1'b0;
        #1 expect_state(1'b1, 1'b0, "reset in phi1: held kept or freeze cleared in phi1");
        #9 rst_n = 1'b1;
        @(negedge phi1);
        expect_state(1'b1, 1'b0, "reset in phi1: freeze cleared in phi1");
        at_phi2;
        expect_state(1'b0, 1'b0, "reset in phi1: freeze kept by the phi2 edge");
        at_phi1;
        expect_state(1'b0, 1'b0, "reset in phi1: refrozen without a sample");
        check(phi1e === 1'b1, "reset in phi1: no sampling phase after reset");
        at_phi2;
        expect_state(1'b1, 1'b0, "reset in phi1: no freeze after the sample");
        at_phi1;
        expect_state(1'b1, 1'b1, "reset in phi1: no held after the sample");

        // reset in phi2 while held
        @(posedge phi2);
        #20 rst_n = 1'b0;
        #1 expect_state(1'b1, 1'b0, "reset in phi2: held kept or freeze cleared");
        #9 rst_n = 1'b1;
        at_phi1;
        expect_state(1'b1, 1'b0, "reset in phi2: freeze cleared before a phi2 edge");
        check(phi1e === 1'b0, "reset in phi2: runt sample");
        at_phi2;
        expect_state(1'b0, 1'b0, "reset in phi2: freeze kept by the phi2 edge");
        at_phi1;
        check(phi1e === 1'b1, "reset in phi2: no sampling phase after reset");
        at_phi2;
        expect_state(1'b1, 1'b0, "reset in phi2: no freeze after the sample");
        at_phi1;
        expect_state(1'b1, 1'b1, "reset in phi2: no held after the sample");

        // reset held low across a phi2 edge
        #10 rst_n = 1'b0;
        at_phi2;
        expect_state(1'b0, 1'b0, "long reset: freeze not cleared by the phi2 edge in reset");
        #20 rst_n = 1'b1;
        at_phi1;
        expect_state(1'b0, 1'b0, "long reset: request taken before the internal release");
        at_phi2;
        expect_state(1'b0, 1'b0, "long reset: freeze set on the releasing phi2 edge");
        at_phi1;
        expect_state(1'b0, 1'b0, "long reset: refrozen early");
        at_phi2;
        expect_state(1'b1, 1'b0, "long reset: no freeze");
        at_phi1;
        expect_state(1'b1, 1'b1, "long reset: no held");

        // review case: 20 ns reset 10 ns after phi2 rises while frozen on
        // level A, tester applies level B
        level = 5;
        @(posedge phi2);
        #10 rst_n = 1'b0;
        level = 6;
        #1 expect_state(1'b1, 1'b0, "review: held kept or freeze cleared");
        #19 rst_n = 1'b1;
        at_phi1;
        expect_state(1'b1, 1'b0, "review: held set again without a sample");
        check(phi1e === 1'b0, "review: runt sample");
        at_phi2;
        expect_state(1'b0, 1'b0, "review: freeze kept by the phi2 edge");
        at_phi1;
        expect_state(1'b0, 1'b0, "review: refrozen without a sample");
        check(phi1e === 1'b1, "review: no sampling phase after reset");
        at_phi2;
        expect_state(1'b1, 1'b0, "review: no freeze after the sample");
        at_phi1;
        expect_state(1'b1, 1'b1, "review: no held after the sample");
        expected_rises += 9;

        // requests in phi1, in the gap after it, in phi2 and in the gap
        // after it, each released to a new level
        release_hold(8, "release from the review case");
        stepped_request(10.0, 10, "request in phi1");
        release_hold(14, "release after a request in phi1");
        stepped_request(49.0, 15, "request in the gap after phi1");
        release_hold(19, "release after a request in the gap after phi1");
        stepped_request(70.0, 20, "request in phi2");
        release_hold(24, "release after a request in phi2");
        stepped_request(99.0, 25, "request in the gap after phi2");

        // resets in each phase and gap, short, across no edge and across
        // several edges, from a hold and while sampling
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 3; j++)
                reset_in_hold(reset_offset(i), reset_width(j), 30 + 3 * i + j);
        release_hold(0, "release after the resets in hold");
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 3; j++)
                reset_in_sampling(reset_offset(i), reset_width(j), 2 + 3 * (3 * i + j));

        // a whole 10 us read
        hold_req = 1'b1;
        level = 9;
        repeat (3) at_phi1;
        expect_state(1'b1, 1'b1, "long read: no held");
        expected_rises++;
        repeat (101) at_phi1;
        expect_state(1'b1, 1'b1, "long read: hold not kept for 10 us");
        check(whole_reads == 1, $sformatf("%0d whole 10 us reads, expected 1", whole_reads));
        release_hold(11, "release after the long read");

        // every held above is counted
        check(held_rises == expected_rises,
              $sformatf("held rose %0d times, expected %0d", held_rises, expected_rises));

        $display("checks: %0d, %0d of them on the output", checks, output_checks);
        $display("held: largest error %0.4f mV at held rising, largest move %0.4f mV in a read",
                 worst_held_error_v * 1000.0, worst_read_move_v * 1000.0);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #60000;
        failures++;
        $display("FAIL: timeout");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
