// Scitap's logic behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps
`default_nettype none

module scitap_cosim (
    input  wire [31:0] din,    // {2'b00, dec, thresh_in, code, sample_in, pd, rst_n, clk}
    output wire [31:0] dout3,  // {dout3..dout0} = {25'b0, sample_out, flag, boost, thr, non, pon}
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
