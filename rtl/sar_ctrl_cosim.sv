// sar_ctrl behind one input vector and one output vector for ngspice's d_cosim
//
// The Icarus shim fills each vector big-endian: the first node of the d_cosim list
// is the vector's top bit. Both concatenations below therefore follow the node order
// of the sar_ctrl_cosim subcircuit exactly.
//
//   in[4]       clk           out[26]     smp_top
//   in[3]       rst_n         out[25]     smp_bot
//   in[2]       en            out[24]     drv_en
//   in[1]       ns_en         out[23:14]  dac9 .. dac0
//   in[0]       dcmp          out[13]     share
//                             out[12]     ns_clr
//                             out[11]     cmp_en
//                             out[10:1]   data9 .. data0
//                             out[0]      valid

`timescale 1ps / 1ps

module sar_ctrl_cosim (
    input  logic [4:0]  in,
    output logic [26:0] out
);

    logic       smp_top;
    logic       smp_bot;
    logic       drv_en;
    logic [9:0] dac;
    logic       share;
    logic       ns_clr;
    logic       cmp_en;
    logic [9:0] data;
    logic       valid;

    sar_ctrl control (
        .clk     (in[4]),
        .rst_n   (in[3]),
        .en      (in[2]),
        .ns_en   (in[1]),
        .dcmp    (in[0]),
        .smp_top (smp_top),
        .smp_bot (smp_bot),
        .drv_en  (drv_en),
        .dac     (dac),
        .share   (share),
        .ns_clr  (ns_clr),
        .cmp_en  (cmp_en),
        .data    (data),
        .valid   (valid)
    );

    assign out = {smp_top, smp_bot, drv_en, dac, share, ns_clr, cmp_en, data, valid};

endmodule
