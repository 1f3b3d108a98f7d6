`timescale 1ns / 1ps

module ctrl_tb;

    localparam realtime CLOCK_PERIOD = 2500.0;
    localparam int REF_CLOCKS = 40;
    localparam int Q_LAG_CLOCKS = 10;
    localparam int FRAME_CLOCKS = 160;
    localparam int WAIT_LIMIT = 400;
    localparam real STEP_FC = 200.0;
    localparam real STEP_RATE_NA = 80.0;
    localparam real THRESHOLD_FC = 115.0;
    localparam real PATH_GAIN = 0.72;
    localparam real COUNT_TOLERANCE = 3.0;
    localparam real PI = 3.141592653589793;

    // lo follows the references half a clock late, which turns every count by this angle
    localparam real LO_DELAY_DEG = 180.0 / REF_CLOCKS;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b1;
    logic ref_i = 1'b0, ref_q = 1'b0;
    logic hi_i = 1'b0, lo_i_cmp = 1'b0, hi_q = 1'b0, lo_q_cmp = 1'b0;
    logic pdl, clampl, loil, loql, chopl, upil, dnil, upql, dnql, rstl, ready, valid;
    logic [8:0] count_i, count_q;

    gwalock_ctrl dut (.*);

    wire [29:0] all_outputs = {pdl, clampl, loil, loql, chopl, upil, dnil, upql, dnql, rstl, ready, valid,
                               count_i, count_q};

    int failures = 0;
    int unknown_outputs = 0;
    string failed_checks[$];
    int failures_of_check[$];

    task automatic fail(input string check, input string message);
        int found = -1;
        failures++;
        if (failures <= 40)
            $display("FAIL %s at %0.1f ns: %s", check, $realtime, message);
        foreach (failed_checks[index])
            if (failed_checks[index] == check)
                found = index;
        if (found < 0) begin
            failed_checks.push_back(check);
            failures_of_check.push_back(1);
        end else begin
            failures_of_check[found]++;
        end
    endtask

    // clock from 1 us on
    initial begin
        #1000;
        forever begin
            #(CLOCK_PERIOD / 2) clk = 1'b1;
            #(CLOCK_PERIOD / 2) clk = 1'b0;
        end
    end

    // references on falling edges, ref_q a quarter period behind ref_i
    int reference_clock = 33;
    realtime period_start = 0.0;

    always @(negedge clk) begin
        reference_clock = (reference_clock + 1) % REF_CLOCKS;
        if (reference_clock == 0)
            period_start = $realtime;
        ref_i <= reference_clock < REF_CLOCKS / 2;
        ref_q <= (reference_clock + REF_CLOCKS - Q_LAG_CLOCKS) % REF_CLOCKS < REF_CLOCKS / 2;
    end

    // analog paths: each integrator takes the electrode current times the signs of lo and chop, the
    // polarity of TIA, quad and output chopper together with which the channel reads a resistor positive
    real amplitude_na = 0.0;
    real phase_deg = 0.0;
    real charge_i = 0.0, charge_q = 0.0;
    bit preset_i = 1'b0, preset_q = 1'b0;
    real preset_i_fc = 0.0, preset_q_fc = 0.0;

    function automatic real polarity(input logic level);
        return level === 1'b1 ? 1.0 : -1.0;
    endfunction

    function automatic real pulse(input logic level);
        return level === 1'b1 ? 1.0 : 0.0;
    endfunction

    always @(clk) begin
        real angle, product_fc;

        // charge of the half clock just ended, the input taken at its middle
        angle = 2.0 * PI * ($realtime - CLOCK_PERIOD / 4.0 - period_start) / (REF_CLOCKS * CLOCK_PERIOD)
                + phase_deg * PI / 180.0;
        product_fc = PATH_GAIN * amplitude_na * $sin(angle) * CLOCK_PERIOD / 2.0 * 1.0e-3;
        if (clampl !== 1'b0) begin
            charge_i = 0.0;
            charge_q = 0.0;
        end else begin
            charge_i += product_fc * polarity(loil) * polarity(chopl) - STEP_FC / 2.0 * (pulse(upil) - pulse(dnil));
            charge_q += product_fc * polarity(loql) * polarity(chopl) - STEP_FC / 2.0 * (pulse(upql) - pulse(dnql));
        end

        // comparators decide on the falling edge
        if (clk === 1'b0) begin
            if (preset_i)
                charge_i = preset_i_fc;
            if (preset_q)
                charge_q = preset_q_fc;
            preset_i = 1'b0;
            preset_q = 1'b0;
            hi_i <= charge_i > THRESHOLD_FC;
            lo_i_cmp <= charge_i < -THRESHOLD_FC;
            hi_q <= charge_q > THRESHOLD_FC;
            lo_q_cmp <= charge_q < -THRESHOLD_FC;
        end
    end

    always @(posedge rstl) begin
        charge_i = 0.0;
        charge_q = 0.0;
    end

    // reset test: every output is known at every clock edge after the release
    int released_edges = 0;

    always @(clk) begin
        if (rst_n === 1'b1) begin
            released_edges++;
            foreach (all_outputs[bit_index])
                if ($isunknown(all_outputs[bit_index]))
                    unknown_outputs++;
        end
    end

    // rules checked at every rising edge after the release
    int frame_position = -1;
    int steps_i = 0, steps_q = 0, chop_high_clocks = 0;
    int frames_closed = 0, drops_i = 0, drops_q = 0;
    int second_last_decision_i = 0, closing_decision_i = 0, closing_decision_q = 0;
    int closing_steps_i = 0, closing_steps_q = 0;
    bit closing_edge_i = 1'b0;
    logic last_ref_i = 1'b0, last_ref_q = 1'b0;

    function automatic int decision(input logic up, input logic down);
        return (up === 1'b1 && down !== 1'b1) ? 1 : (down === 1'b1 && up !== 1'b1) ? -1 : 0;
    endfunction

    function automatic int signed_count(input logic [8:0] value);
        return int'($signed(value));
    endfunction

    task automatic check_step(input string path, input logic up, input logic down, input bit stepping,
                              input bit own_edge, input int decided);
        int expected;
        expected = stepping && !own_edge ? decided : 0;
        if (stepping && own_edge && decided != 0 && (up !== 1'b0 || down !== 1'b0))
            fail("drop_rule", $sformatf("%s step %b%b moved at its own reference edge", path, up, down));
        else if ({up, down} !== {expected == 1, expected == -1})
            fail("one_step", $sformatf("%s step %b%b, expected %0d", path, up, down, expected));
    endtask

    always @(posedge clk) begin
        logic seen_pd, seen_ref_i, seen_ref_q, seen_ready, seen_chop, rise_i, edge_i, edge_q;
        logic start, closing, stepping, expected_chop;
        logic [17:0] seen_counts;
        int decision_i, decision_q;

        seen_pd = pd;
        seen_ref_i = ref_i;
        seen_ref_q = ref_q;
        seen_ready = ready;
        seen_chop = chopl;
        seen_counts = {count_i, count_q};
        decision_i = decision(hi_i, lo_i_cmp);
        decision_q = decision(hi_q, lo_q_cmp);
        rise_i = seen_ref_i && !last_ref_i;
        edge_i = seen_ref_i != last_ref_i;
        edge_q = seen_ref_q != last_ref_q;
        last_ref_i = seen_ref_i;
        last_ref_q = seen_ref_q;

        if (rst_n === 1'b1) begin
            closing = frame_position == FRAME_CLOCKS - 1 && !seen_pd;
            stepping = frame_position >= 0 && !seen_pd && !closing;
            start = seen_ready === 1'b1 && !seen_pd && rise_i && (frame_position < 0 || closing);
            #1;

            if (seen_pd && {pdl, clampl, ready, valid, rstl, upil, dnil, upql, dnql} !== 9'b110000000)
                fail("power_down", $sformatf("pdl clampl ready valid rstl %b%b%b%b%b, steps %b%b%b%b",
                                             pdl, clampl, ready, valid, rstl, upil, dnil, upql, dnql));

            // frame boundaries, counts held between valid pulses
            if (rstl !== start)
                fail("frame", $sformatf("rstl %b, expected %b", rstl, start));
            if (valid !== closing)
                fail("frame", $sformatf("valid %b, expected %b", valid, closing));
            if (valid !== 1'b1 && {count_i, count_q} !== seen_counts)
                fail("frame", "counts changed without valid");

            // chop toggles at every ref_i rise and is set at the frame start
            expected_chop = start ? 1'b1 : rise_i ? !seen_chop : seen_chop;
            if (chopl !== expected_chop)
                fail("lo_chop", $sformatf("chop %b, expected %b", chopl, expected_chop));
            if (loil !== (!seen_ref_i ^ chopl))
                fail("lo_chop", $sformatf("lo_i %b with ref_i %b and chop %b", loil, seen_ref_i, chopl));
            if (loql !== (seen_ref_q ^ chopl))
                fail("lo_chop", $sformatf("lo_q %b with ref_q %b and chop %b", loql, seen_ref_q, chopl));

            check_step("i", upil, dnil, stepping, edge_i, decision_i);
            check_step("q", upql, dnql, stepping, edge_q, decision_q);

            if (stepping) begin
                steps_i += int'(upil === 1'b1) - int'(dnil === 1'b1);
                steps_q += int'(upql === 1'b1) - int'(dnql === 1'b1);
                chop_high_clocks += int'(chopl === 1'b1);
                drops_i += int'(edge_i && decision_i != 0);
                drops_q += int'(edge_q && decision_q != 0);
                if (frame_position == FRAME_CLOCKS - 2)
                    second_last_decision_i = decision_i;
            end

            // each count is the steps moved plus the last decision
            if (closing) begin
                frames_closed++;
                closing_edge_i = edge_i;
                closing_decision_i = decision_i;
                closing_decision_q = decision_q;
                closing_steps_i = steps_i;
                closing_steps_q = steps_q;
                if (signed_count(count_i) != steps_i + decision_i)
                    fail("count", $sformatf("count_i %0d, steps %0d, last decision %0d",
                                            signed_count(count_i), steps_i, decision_i));
                if (signed_count(count_q) != steps_q + decision_q)
                    fail("count", $sformatf("count_q %0d, steps %0d, last decision %0d",
                                            signed_count(count_q), steps_q, decision_q));
                if (chop_high_clocks != FRAME_CLOCKS / 2)
                    fail("lo_chop", $sformatf("chop high for %0d clocks of the frame", chop_high_clocks));
            end

            if (start) begin
                frame_position = 0;
                steps_i = 0;
                steps_q = 0;
                chop_high_clocks = int'(chopl === 1'b1);
            end else if (seen_pd || closing) begin
                frame_position = -1;
            end else if (frame_position >= 0) begin
                frame_position++;
            end
        end
    end

    // waiting, bounded in clocks; the tasks look 2 ns after the edge, behind the rule checks
    task automatic next_edge();
        @(posedge clk);
        #2;
    endtask

    task automatic wait_valid(input string check);
        int clocks = 0;
        do begin
            next_edge();
            clocks++;
        end while (valid !== 1'b1 && clocks < WAIT_LIMIT);
        if (valid !== 1'b1)
            fail(check, $sformatf("no valid within %0d clocks", WAIT_LIMIT));
    endtask

    task automatic wait_position(input string check, input int position);
        int clocks = 0;
        do begin
            next_edge();
            clocks++;
        end while (frame_position != position && clocks < WAIT_LIMIT);
        if (frame_position != position)
            fail(check, $sformatf("frame position %0d not reached", position));
    endtask

    // waits for the clock before a reference change at the next falling edge, inside a frame
    task automatic wait_reference(input string check, input int reference_change);
        int clocks = 0;
        do begin
            next_edge();
            clocks++;
        end while (!((reference_clock + 1) % REF_CLOCKS == reference_change
                     && frame_position >= 1 && frame_position < FRAME_CLOCKS - 10) && clocks < WAIT_LIMIT);
        if (clocks == WAIT_LIMIT)
            fail(check, $sformatf("reference clock %0d not reached inside a frame", reference_change));
    endtask

    // sets the input at a frame start, the next one unless a frame has just started
    task automatic start_input(input string check, input real amplitude, input real phase);
        if (valid !== 1'b1)
            wait_valid(check);
        amplitude_na = amplitude;
        phase_deg = phase;
    endtask

    // the counts against the model's, 2/pi of the product over the frame in steps, turned by the lo delay
    task automatic compare_with_model(input string check);
        real full_count, expected_i, expected_q;
        full_count = 2.0 / PI * PATH_GAIN * amplitude_na / STEP_RATE_NA * FRAME_CLOCKS;
        expected_i = full_count * $cos((phase_deg + LO_DELAY_DEG) * PI / 180.0);
        expected_q = full_count * $sin((phase_deg + LO_DELAY_DEG) * PI / 180.0);
        $display("%s: %0.0f nA at %0.0f deg counts %0d and %0d, model %0.1f and %0.1f", check, amplitude_na,
                 phase_deg, signed_count(count_i), signed_count(count_q), expected_i, expected_q);
        if ($abs(signed_count(count_i) - expected_i) > COUNT_TOLERANCE
                || $abs(signed_count(count_q) - expected_q) > COUNT_TOLERANCE)
            fail(check, $sformatf("counts %0d and %0d, expected %0.1f and %0.1f",
                                  signed_count(count_i), signed_count(count_q), expected_i, expected_q));
    endtask

    // one frame with the input set at its start; returns the counts
    task automatic measure_frame(input string check, input real amplitude, input real phase,
                                 output int frame_i, output int frame_q);
        start_input(check, amplitude, phase);
        wait_valid(check);
        frame_i = signed_count(count_i);
        frame_q = signed_count(count_q);
        compare_with_model(check);
    endtask

    // cases

    task automatic reset_from_power_up();
        repeat (3) next_edge();
        if ($isunknown(all_outputs))
            fail("reset", "unknown output while rst_n is low");
        if ({pdl, clampl, ready, valid, rstl, upil, dnil, upql, dnql} !== 9'b110000000)
            fail("reset", $sformatf("pdl clampl ready valid rstl %b%b%b%b%b while rst_n is low",
                                    pdl, clampl, ready, valid, rstl));
        @(negedge clk);
        #100 rst_n = 1'b1;
    endtask

    task automatic interrupted_wake_up();
        @(negedge clk) pd = 1'b0;
        repeat (3) next_edge();
        @(negedge clk) pd = 1'b1;
        next_edge();
        if ({pdl, clampl, ready} !== 3'b110)
            fail("wake_up", $sformatf("pdl clampl ready %b%b%b after pd rose again", pdl, clampl, ready));
        repeat (4) next_edge();
    endtask

    // bias released as pd falls, clamp at the third edge that sees pd low, ready five edges later
    task automatic wake_up(input string check);
        @(negedge clk) pd = 1'b0;
        #1;
        if (pdl !== 1'b0)
            fail(check, $sformatf("pdl %b after pd fell", pdl));
        for (int low_edges = 1; low_edges <= 9; low_edges++) begin
            next_edge();
            if ({pdl, clampl, ready} !== {1'b0, low_edges < 3, low_edges >= 8})
                fail(check, $sformatf("pdl clampl ready %b%b%b at edge %0d with pd low",
                                      pdl, clampl, ready, low_edges));
        end
    endtask

    // the frame starts at the first ref_i rise seen with ready set, and valid follows 160 clocks later
    task automatic first_frame_after_ready(input string check);
        logic previous_ref, armed;
        int clocks = 0;
        previous_ref = ref_i;
        do begin
            @(posedge clk);
            armed = ready === 1'b1 && ref_i && !previous_ref;
            previous_ref = ref_i;
            #2;
            clocks++;
            if (rstl !== armed)
                fail(check, $sformatf("rstl %b at a ref_i rise %b with ready %b", rstl, armed, ready));
        end while (!armed && clocks < WAIT_LIMIT);
        if (!armed)
            fail(check, "no frame started");
        for (int frame_clock = 1; frame_clock <= FRAME_CLOCKS + 1; frame_clock++) begin
            next_edge();
            if (valid !== (frame_clock == FRAME_CLOCKS))
                fail(check, $sformatf("valid %b at clock %0d of the frame", valid, frame_clock));
        end
    endtask

    task automatic counts_at_several_inputs();
        int frame_i, frame_q;
        measure_frame("counts", 0.0, 0.0, frame_i, frame_q);
        measure_frame("counts", 50.0, 30.0, frame_i, frame_q);
        measure_frame("counts", 90.0, 120.0, frame_i, frame_q);
        measure_frame("counts", 20.0, -75.0, frame_i, frame_q);
        measure_frame("counts", 90.0, 175.0, frame_i, frame_q);
    endtask

    // a resistor alone counts positive on i, a capacitor alone positive on q, a lagging current negative on q
    task automatic sign_convention();
        int frame_i, frame_q;
        measure_frame("sign_convention", 80.0, 0.0, frame_i, frame_q);
        if (frame_i <= 0)
            fail("sign_convention", $sformatf("a resistor alone gives count_i %0d", frame_i));
        measure_frame("sign_convention", 80.0, 90.0, frame_i, frame_q);
        if (frame_q <= 0)
            fail("sign_convention", $sformatf("a capacitor alone gives count_q %0d", frame_q));
        measure_frame("sign_convention", 80.0, -60.0, frame_i, frame_q);
        if (frame_q >= 0)
            fail("sign_convention", $sformatf("a lagging current gives count_q %0d", frame_q));
    endtask

    // a decision at the path's own reference edge inside a frame is neither moved nor counted
    task automatic drop_rule_inside_frame();
        start_input("drop_rule", 40.0, 45.0);

        wait_reference("drop_rule", Q_LAG_CLOCKS);
        preset_q_fc = THRESHOLD_FC + 20.0;
        preset_q = 1'b1;
        next_edge();
        if (hi_q !== 1'b1 || ref_q !== 1'b1)
            fail("drop_rule", "no upper q decision at a ref_q rise");
        if (upql !== 1'b0)
            fail("drop_rule", "q step moved at the ref_q rise");

        wait_reference("drop_rule", REF_CLOCKS / 2);
        preset_i_fc = -THRESHOLD_FC - 20.0;
        preset_i = 1'b1;
        next_edge();
        if (lo_i_cmp !== 1'b1 || ref_i !== 1'b0)
            fail("drop_rule", "no lower i decision at a ref_i fall");
        if (dnil !== 1'b0)
            fail("drop_rule", "i step moved at the ref_i fall");

        wait_valid("drop_rule");
        if (signed_count(count_i) != closing_steps_i + closing_decision_i
                || signed_count(count_q) != closing_steps_q + closing_decision_q)
            fail("drop_rule", $sformatf("counts %0d and %0d, steps moved %0d and %0d", signed_count(count_i),
                                        signed_count(count_q), closing_steps_i, closing_steps_q));
    endtask

    // DR-18: the i integrator, just inside the lower threshold at the second-last decision, crosses it
    // at the last, where ref_i rises with the frame end; that decision is counted and not stepped
    task automatic frame_end_priority();
        start_input("frame_end_priority", 90.0, 90.0);
        wait_position("frame_end_priority", FRAME_CLOCKS - 2);
        preset_i_fc = -THRESHOLD_FC + 15.0;
        preset_i = 1'b1;
        wait_valid("frame_end_priority");
        if (second_last_decision_i != 0 || closing_decision_i != -1 || !closing_edge_i)
            fail("frame_end_priority", $sformatf("decisions %0d and %0d at the frame end, ref_i edge %b",
                                                 second_last_decision_i, closing_decision_i, closing_edge_i));
        if (dnil !== 1'b0)
            fail("frame_end_priority", "step taken at the frame end");
        if (signed_count(count_i) != closing_steps_i - 1)
            fail("frame_end_priority", $sformatf("count_i %0d after %0d steps and a lower last decision",
                                                 signed_count(count_i), closing_steps_i));
    endtask

    // pd seen at the given clock of a frame: power-down outputs, no valid, counts held, then a clean restart
    task automatic power_down_in_frame(input int frame_clock);
        logic [17:0] held_counts;
        start_input("power_down_mid_frame", 60.0, -30.0);
        wait_position("power_down_mid_frame", frame_clock - 1);
        held_counts = {count_i, count_q};
        @(negedge clk) pd = 1'b1;
        repeat (6) begin
            next_edge();
            if ({pdl, clampl, ready, valid, upil, dnil, upql, dnql} !== 8'b11000000)
                fail("power_down_mid_frame", $sformatf("pdl clampl ready valid %b%b%b%b, steps %b%b%b%b",
                                                       pdl, clampl, ready, valid, upil, dnil, upql, dnql));
            if ({count_i, count_q} !== held_counts)
                fail("power_down_mid_frame", "counts changed in power-down");
        end
        wake_up("power_down_mid_frame");
        first_frame_after_ready("power_down_mid_frame");
        compare_with_model("power_down_mid_frame");
    endtask

    task automatic finish();
        $display("frames checked: %0d", frames_closed);
        $display("decisions dropped at inner reference edges: %0d on i, %0d on q", drops_i, drops_q);
        $display("clock edges checked after the release: %0d", released_edges);
        foreach (failed_checks[index])
            $display("FAIL %s: %0d in all", failed_checks[index], failures_of_check[index]);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    initial begin
        amplitude_na = 50.0;
        phase_deg = 30.0;
        reset_from_power_up();
        repeat (4) next_edge();
        interrupted_wake_up();
        wake_up("wake_up");
        first_frame_after_ready("frame");
        counts_at_several_inputs();
        sign_convention();
        drop_rule_inside_frame();
        frame_end_priority();
        power_down_in_frame(70);
        power_down_in_frame(FRAME_CLOCKS);

        if (drops_i == 0 || drops_q == 0)
            fail("drop_rule", "a path had no decision at an inner reference edge");
        if (released_edges == 0)
            fail("reset", "no clock edge checked after the release");
        finish();
    end

    initial begin
        repeat (40 * FRAME_CLOCKS) @(posedge clk);
        fail("time-out", "the cases did not finish");
        finish();
    end

endmodule
