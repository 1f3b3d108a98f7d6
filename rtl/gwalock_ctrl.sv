`timescale 1ns / 1ps

module gwalock_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       ref_i,
    input  logic       ref_q,
    input  logic       hi_i,
    input  logic       lo_i_cmp,
    input  logic       hi_q,
    input  logic       lo_q_cmp,
    output logic       pdl,
    output logic       clampl,
    output logic       loil,
    output logic       loql,
    output logic       chopl,
    output logic       upil,
    output logic       dnil,
    output logic       upql,
    output logic       dnql,
    output logic       rstl,
    output logic       ready,
    output logic       valid,
    output logic [8:0] count_i,
    output logic [8:0] count_q
);

    localparam int FRAME_CLOCKS = 160;
    // clamp released at the third edge that sees pd low: with pd at a falling edge the follower
    // phase lasts 6.25 us, in which elec and the sensor's double layer recover from the OTA's start
    localparam int CLAMP_DELAY = 2;
    // ready five edges after the clamp release, the 12.5 us that the closed loop with the sensor
    // needs at ss_cold, and 18.75 us after pd falls at a falling edge
    localparam int READY_DELAY = 7;

    // previous reference samples
    logic       ref_i_last, ref_q_last;
    logic       pd_held;
    logic [2:0] awake_edges;
    logic       in_frame;
    logic [7:0] elapsed;
    logic [8:0] acc_i, acc_q;

    logic       ref_i_rise, ref_i_edge, ref_q_edge;
    logic       frame_end, frame_start, counting;
    logic       next_chop;
    logic signed [1:0] step_i, step_q;

    // decision of each path: +1 up, -1 down, 0 none or both
    function automatic logic signed [1:0] decision(input logic up, input logic down);
        return (up && !down) ? 2'sd1 : (down && !up) ? -2'sd1 : 2'sd0;
    endfunction

    // bias released as pd falls and held again at the first edge that sees pd high
    // the early release lets the TIA settle as a follower before the clamp release
    assign pdl = pd_held && (pd || !rst_n);

    always_comb begin
        ref_i_rise = ref_i && !ref_i_last;
        ref_i_edge = ref_i != ref_i_last;
        ref_q_edge = ref_q != ref_q_last;
        frame_end = in_frame && elapsed == FRAME_CLOCKS - 1;
        frame_start = ready && !pd && ref_i_rise && (!in_frame || frame_end);
        counting = in_frame && !pd;
        next_chop = frame_start ? 1'b1 : ref_i_rise ? !chopl : chopl;
        step_i = decision(hi_i, lo_i_cmp);
        step_q = decision(hi_q, lo_q_cmp);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_i_last <= 1'b0;
            ref_q_last <= 1'b0;
            awake_edges <= '0;
            pd_held <= 1'b1;
            clampl <= 1'b1;
            ready <= 1'b0;
        end else begin
            ref_i_last <= ref_i;
            ref_q_last <= ref_q;

            // wake-up sequence, counted in edges that saw pd low
            if (pd) begin
                awake_edges <= '0;
                pd_held <= 1'b1;
                clampl <= 1'b1;
                ready <= 1'b0;
            end else begin
                if (awake_edges != 3'd7)
                    awake_edges <= awake_edges + 3'd1;
                pd_held <= 1'b0;
                clampl <= awake_edges < CLAMP_DELAY;
                ready <= awake_edges >= READY_DELAY;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_frame <= 1'b0;
            elapsed <= '0;
            acc_i <= '0;
            acc_q <= '0;
            count_i <= '0;
            count_q <= '0;
            valid <= 1'b0;
            rstl <= 1'b0;
            chopl <= 1'b0;
            loil <= 1'b1;
            loql <= 1'b0;
            upil <= 1'b0;
            dnil <= 1'b0;
            upql <= 1'b0;
            dnql <= 1'b0;
        end else begin
            chopl <= next_chop;
            loil <= !ref_i ^ next_chop;
            loql <= ref_q ^ next_chop;
            rstl <= frame_start;
            valid <= counting && frame_end;
            upil <= 1'b0;
            dnil <= 1'b0;
            upql <= 1'b0;
            dnql <= 1'b0;

            // the last decision of a frame is counted, and its step is not taken
            if (counting && frame_end) begin
                count_i <= acc_i + 9'(step_i);
                count_q <= acc_q + 9'(step_q);
            end

            // steps inside the frame; a decision at the path's own reference edge is dropped
            if (counting && !frame_end) begin
                if (!ref_i_edge) begin
                    acc_i <= acc_i + 9'(step_i);
                    upil <= step_i == 2'sd1;
                    dnil <= step_i == -2'sd1;
                end
                if (!ref_q_edge) begin
                    acc_q <= acc_q + 9'(step_q);
                    upql <= step_q == 2'sd1;
                    dnql <= step_q == -2'sd1;
                end
            end

            if (frame_start) begin
                in_frame <= 1'b1;
                elapsed <= '0;
                acc_i <= '0;
                acc_q <= '0;
            end else if (pd || frame_end) begin
                in_frame <= 1'b0;
            end else if (in_frame) begin
                elapsed <= elapsed + 8'd1;
            end
        end
    end

endmodule
