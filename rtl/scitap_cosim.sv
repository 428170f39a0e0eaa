// Wrapper for ngspice's d_cosim (Icarus): one input vector and one output
// vector, so that the port order cannot be mixed up by the bridge.
// With ngspice 45's ivlng a port wider than 32 bits loses its upper words
// (and one whose width is no multiple of 32 stalls the run at its first
// change), so the output vector is four 32-bit ports, declared most
// significant first: ngspice lists them as one output vector, MSB first
// (design notes, logic co-simulation).
// din  = {2'b00, dec, thresh_in[6:0], code[14:0], sample_in[3:0], pd, rst_n, clk}
// {dout3, dout2, dout1, dout0}
//      = {25'b0, sample_out[3:0], flag, boost, thr[6:0], non[44:0], pon[44:0]}
`timescale 1ns / 1ps
`default_nettype none

module scitap_cosim (
    input  wire [31:0] din,
    output wire [31:0] dout3,
    output wire [31:0] dout2,
    output wire [31:0] dout1,
    output wire [31:0] dout0
);
    logic [44:0] pon, non;
    logic [6:0]  thr;
    logic        boost, flag;
    logic [3:0]  sample_out;

    scitap_logic u_logic (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .pd        (din[2]),
        .sample_in (din[6:3]),
        .code      (din[21:7]),
        .thresh_in (din[28:22]),
        .dec       (din[29]),
        .pon       (pon),
        .non       (non),
        .thr       (thr),
        .boost     (boost),
        .flag      (flag),
        .sample_out(sample_out)
    );

    assign {dout3, dout2, dout1, dout0} = {25'b0, sample_out, flag, boost, thr, non, pon};
endmodule

`default_nettype wire
