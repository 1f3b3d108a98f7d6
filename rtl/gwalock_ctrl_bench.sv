`timescale 1ns / 1ps

// The output is split in two because the Icarus shim of d_cosim keeps one 32-bit word per port
// and hangs on a wider one. The d_cosim node list is the concatenation {dout, dout_q}.
module gwalock_ctrl_bench (
    input  logic [8:0]  din,
    output logic [20:0] dout,
    output logic [8:0]  dout_q
);

    logic pdl, clampl, loil, loql, chopl, upil, dnil, upql, dnql, rstl, ready, valid;
    logic [8:0] count_i, count_q;

    // the first node of a d_cosim list is the msb
    gwalock_ctrl control (
        .clk(din[8]),
        .rst_n(din[7]),
        .pd(din[6]),
        .ref_i(din[5]),
        .ref_q(din[4]),
        .hi_i(din[3]),
        .lo_i_cmp(din[2]),
        .hi_q(din[1]),
        .lo_q_cmp(din[0]),
        .pdl, .clampl, .loil, .loql, .chopl, .upil, .dnil, .upql, .dnql, .rstl, .ready, .valid,
        .count_i, .count_q
    );

    assign dout = {pdl, clampl, loil, loql, chopl, upil, dnil, upql, dnql, rstl, ready, valid, count_i};
    assign dout_q = count_q;

endmodule
