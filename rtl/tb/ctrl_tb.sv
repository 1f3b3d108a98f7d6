`timescale 1ns / 1ps

module ctrl_tb;

    localparam realtime CLOCK_PERIOD = 2500.0;
    localparam int REF_CLOCKS = 40;
    localparam int Q_LAG_CLOCKS = 10;
    localparam int FRAME_CLOCKS = 160;
    localparam real STEP_FC = 200.0;
    localparam real THRESHOLD_FC = 115.0;
    localparam real PI = 3.141592653589793;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic pd = 1'b1;
    logic ref_i = 1'b0, ref_q = 1'b0;
    logic hi_i = 1'b0, lo_i_cmp = 1'b0, hi_q = 1'b0, lo_q_cmp = 1'b0;
    logic pdl, clampl, loil, loql, chopl, upil, dnil, upql, dnql, rstl, ready, valid;
    logic [8:0] count_i, count_q;

    gwalock_ctrl dut (.*);

    int failures = 0;
    int unknown_outputs = 0;
    logic [29:0] outputs;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ns: %s", $realtime, message);
    endtask

    // reset test, before the clock starts
    initial begin
        #100 rst_n = 1'b0;
        #100;
        outputs = {pdl, clampl, loil, loql, chopl, upil, dnil, upql, dnql, rstl, ready, valid, count_i, count_q};
        foreach (outputs[bit_index])
            if ($isunknown(outputs[bit_index]))
                unknown_outputs++;
        if (pdl !== 1'b1 || clampl !== 1'b1 || ready !== 1'b0 || valid !== 1'b0)
            fail("reset values");
        #100 rst_n = 1'b1;
    end

    // clock and references, references on falling edges
    int edge_index = 0;
    initial begin
        #1000;
        forever begin
            #(CLOCK_PERIOD / 2) clk = 1'b1;
            edge_index++;
            #(CLOCK_PERIOD / 2) clk = 1'b0;
        end
    end

    int reference_offset = 7;
    always @(negedge clk) begin
        ref_i <= ((edge_index + reference_offset) % REF_CLOCKS) < REF_CLOCKS / 2;
        ref_q <= ((edge_index + reference_offset - Q_LAG_CLOCKS + REF_CLOCKS) % REF_CLOCKS) < REF_CLOCKS / 2;
    end

    // analog paths: sampled sinusoidal current through the square references onto the integrators
    real amplitude_na = 50.0;
    real phase_deg = 30.0;
    real charge_i = 0.0, charge_q = 0.0;
    logic force_low_i = 1'b0;

    always @(clk) begin
        real current_na, half_fc;
        current_na = amplitude_na * $sin(2.0 * PI * 10.0e3 * $realtime * 1.0e-9 + phase_deg * PI / 180.0);
        half_fc = current_na * CLOCK_PERIOD / 2.0 * 1.0e-3;
        if (clampl === 1'b1) begin
            charge_i = 0.0;
            charge_q = 0.0;
        end else begin
            charge_i += (ref_i ? half_fc : -half_fc) - (upil ? STEP_FC / 2 : 0.0) + (dnil ? STEP_FC / 2 : 0.0);
            charge_q += (ref_q ? half_fc : -half_fc) - (upql ? STEP_FC / 2 : 0.0) + (dnql ? STEP_FC / 2 : 0.0);
        end
        if (!clk) begin
            if (force_low_i)
                charge_i = -THRESHOLD_FC - 5.0;
            hi_i <= !clampl && charge_i > THRESHOLD_FC;
            lo_i_cmp <= !clampl && charge_i < -THRESHOLD_FC;
            hi_q <= !clampl && charge_q > THRESHOLD_FC;
            lo_q_cmp <= !clampl && charge_q < -THRESHOLD_FC;
        end
    end

    always @(posedge rstl) begin
        charge_i = 0.0;
        charge_q = 0.0;
    end

    // expected behaviour, checked one nanosecond after every rising edge
    int low_edges = 0;
    bit expect_ready = 0;
    int frame_position = -1;
    int steps_i = 0, steps_q = 0;
    logic last_ref_i = 1'b0, last_ref_q = 1'b0;
    logic last_chop = 1'b0;
    int frames_seen = 0, valid_seen = 0, drops_seen = 0, end_low_seen = 0;
    int last_start_edge = -1;

    function automatic int decision(input logic up, input logic down);
        return (up && !down) ? 1 : (down && !up) ? -1 : 0;
    endfunction

    function automatic int signed_count(input logic [8:0] value);
        return value[8] ? int'(value) - 512 : int'(value);
    endfunction

    always @(posedge clk) begin
        logic seen_pd, seen_ref_i, seen_ref_q, rise_i, edge_i, edge_q, start, ending;
        int decision_i, decision_q, expect_up_i, expect_up_q;

        seen_pd = pd;
        seen_ref_i = ref_i;
        seen_ref_q = ref_q;
        decision_i = decision(hi_i, lo_i_cmp);
        decision_q = decision(hi_q, lo_q_cmp);
        rise_i = seen_ref_i && !last_ref_i;
        edge_i = seen_ref_i != last_ref_i;
        edge_q = seen_ref_q != last_ref_q;

        if (rst_n) begin
            #1;

            // wake-up
            low_edges = seen_pd ? 0 : low_edges + 1;
            if (pdl !== (low_edges < 2))
                fail($sformatf("pdl %b after %0d edges with pd low", pdl, low_edges));
            if (clampl !== (low_edges < 4))
                fail($sformatf("clampl %b after %0d edges with pd low", clampl, low_edges));
            if (ready !== (low_edges >= 7))
                fail($sformatf("ready %b after %0d edges with pd low", ready, low_edges));

            // frame boundaries
            ending = frame_position == FRAME_CLOCKS - 1 && !seen_pd;
            start = expect_ready && !seen_pd && rise_i && (frame_position < 0 || ending);
            if (rstl !== start)
                fail($sformatf("rstl %b, expected %b", rstl, start));
            if (valid !== ending)
                fail($sformatf("valid %b, expected %b", valid, ending));

            // chop and local oscillators
            if (chopl !== (start ? 1'b1 : rise_i ? !last_chop : last_chop))
                fail("chop did not follow ref_i");
            if (loil !== (!seen_ref_i ^ chopl) || loql !== (seen_ref_q ^ chopl))
                fail("lo_i or lo_q equation");

            // steps inside the frame, dropped at the own reference edge
            expect_up_i = frame_position >= 0 && !seen_pd && !ending && !edge_i ? decision_i : 0;
            expect_up_q = frame_position >= 0 && !seen_pd && !ending && !edge_q ? decision_q : 0;
            if ({upil, dnil} !== {expect_up_i == 1, expect_up_i == -1})
                fail($sformatf("i step %b%b, decision %0d", upil, dnil, decision_i));
            if ({upql, dnql} !== {expect_up_q == 1, expect_up_q == -1})
                fail($sformatf("q step %b%b, decision %0d", upql, dnql, decision_q));
            if (frame_position >= 0 && !ending && ((edge_i && decision_i != 0) || (edge_q && decision_q != 0)))
                drops_seen++;
            steps_i += int'(upil) - int'(dnil);
            steps_q += int'(upql) - int'(dnql);

            // counts: the steps moved plus the last decision
            if (ending) begin
                valid_seen++;
                if (edge_i && decision_i == -1)
                    end_low_seen++;
                if (signed_count(count_i) != steps_i + decision_i)
                    fail($sformatf("count_i %0d, steps %0d, last decision %0d", signed_count(count_i), steps_i, decision_i));
                if (signed_count(count_q) != steps_q + decision_q)
                    fail($sformatf("count_q %0d, steps %0d, last decision %0d", signed_count(count_q), steps_q, decision_q));
                if (last_start_edge >= 0 && edge_index - last_start_edge != FRAME_CLOCKS)
                    fail($sformatf("frame of %0d clocks", edge_index - last_start_edge));
            end

            // next state
            if (start) begin
                frames_seen++;
                frame_position = 0;
                steps_i = 0;
                steps_q = 0;
                last_start_edge = edge_index;
            end else if (seen_pd || ending) begin
                frame_position = -1;
                last_start_edge = -1;
            end else if (frame_position >= 0) begin
                frame_position++;
            end
            expect_ready = ready;
            last_chop = chopl;
        end
        last_ref_i = seen_ref_i;
        last_ref_q = seen_ref_q;
    end

    // valid and rstl last exactly one clock
    logic last_valid = 1'b0, last_rstl = 1'b0;
    always @(negedge clk) begin
        if (valid && last_valid)
            fail("valid longer than one clock");
        if (rstl && last_rstl)
            fail("rstl longer than one clock");
        last_valid = valid;
        last_rstl = rstl;
    end

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_valid();
        do @(posedge clk); while (valid !== 1'b1);
    endtask

    initial begin
        #1200;

        // wake-up, interrupted after three edges, then complete
        @(negedge clk) pd = 1'b0;
        wait_edges(3);
        @(negedge clk) pd = 1'b1;
        wait_edges(4);
        @(negedge clk) pd = 1'b0;

        // frames at several phases and amplitudes
        wait_valid();
        phase_deg = 120.0;
        wait_valid();
        phase_deg = -75.0;
        amplitude_na = 90.0;
        wait_valid();
        phase_deg = 175.0;
        amplitude_na = 20.0;
        wait_valid();

        // lower i decision at the last edge of a frame, which is also a ref_i edge
        phase_deg = 90.0;
        amplitude_na = 50.0;
        do @(posedge clk); while (frame_position != FRAME_CLOCKS - 2);
        #10 force_low_i = 1'b1;
        @(posedge clk);
        #10 force_low_i = 1'b0;
        if (end_low_seen == 0)
            fail("no lower i decision at a frame end");
        if (dnil !== 1'b0)
            fail("step taken at the frame end");
        wait_edges(2);

        // power-down in the middle of a frame, then a new wake-up
        wait_edges(70);
        @(negedge clk) pd = 1'b1;
        wait_edges(5);
        @(negedge clk) pd = 1'b0;
        reference_offset = 23;
        wait_valid();
        wait_valid();

        if (frames_seen < 7 || valid_seen < 7)
            fail($sformatf("only %0d frames and %0d valid pulses", frames_seen, valid_seen));
        if (drops_seen == 0)
            fail("no decision at an inner reference edge");
        $display("frames checked: %0d", valid_seen);
        $display("decisions dropped at inner reference edges: %0d", drops_seen);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #20ms;
        fail("time-out");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
