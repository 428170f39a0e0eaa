// Scitap's logic: sample shift register, tap encoder, threshold, flag and boost.
`timescale 1ns / 1ps
`default_nettype none

module scitap_logic #(
    parameter int TAPS = 15,
    parameter int BLANK_CHIPS = 5,   // flag held low after pd or reset; analog settled by the 3rd chip
    parameter int BOOST_CHIPS = 2    // chips of boost after a release, one more at most
) (
    input  wire logic                 clk,
    input  wire logic                 rst_n,      // asynchronous, active low
    input  wire logic                 pd,         // power down, active high
    input  wire logic [3:0]           sample_in,  // {sign, d2, d1, d0}
    input  wire logic [TAPS-1:0]      code,       // code[k]: chip expected k chips before the newest
    input  wire logic [6:0]           thresh_in,
    input  wire logic                 dec,        // from scitap_latch
    output logic      [3*TAPS-1:0]    pon,        // P cell k, weight 2^i: pon[3k+i]
    output logic      [3*TAPS-1:0]    non,
    output logic      [6:0]           thr,
    output logic                      boost,
    output logic                      flag,
    output logic      [3:0]           sample_out  // the oldest sample, for a following bank
);

    // sample shift register, shifting in pd too
    logic [3:0] sr [TAPS];
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < TAPS; k++) sr[k] <= 4'b0000;
        end else begin
            sr[0] <= sample_in;
            for (int k = 1; k < TAPS; k++) sr[k] <= sr[k-1];
        end
    end
    assign sample_out = sr[TAPS-1];

    // threshold register
    logic [6:0] thr_q;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) thr_q <= 7'd0;
        else        thr_q <= thresh_in;
    end

    // release of pd or reset, synchronised
    logic arst_n;
    assign arst_n = rst_n & ~pd;
    logic [1:0] run_sync;
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) run_sync <= 2'b00;
        else         run_sync <= {run_sync[0], 1'b1};
    end
    logic run;
    assign run = run_sync[1];

    // tap encoder, every cell dumped in pd and reset
    logic active;
    assign active = rst_n & ~pd;
    for (genvar k = 0; k < TAPS; k++) begin : g_tap
        logic t;
        assign t = sr[k][3] ^ code[k];
        for (genvar i = 0; i < 3; i++) begin : g_bit
            assign pon[3*k+i] = active & ~t & sr[k][i];
            assign non[3*k+i] = active &  t & sr[k][i];
        end
    end
    assign thr = active ? thr_q : 7'd0;

    // blanking and boost counters
    localparam logic [4:0] BLANK_INIT = BLANK_CHIPS - 2;  // the synchroniser's two edges count
    localparam logic [1:0] BOOST_INIT = BOOST_CHIPS - 1;  // run's own rise is the first
    logic [4:0] blank_cnt;
    logic [1:0] boost_cnt;
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            blank_cnt <= BLANK_INIT;
            boost_cnt <= BOOST_INIT;
        end else begin
            if (run && blank_cnt != 5'd0) blank_cnt <= blank_cnt - 5'd1;
            if (run && boost_cnt != 2'd0) boost_cnt <= boost_cnt - 2'd1;
        end
    end
    // boost from the release itself
    assign boost = active & (~run | boost_cnt != 0);

    // flag register, 0 while blanked
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) flag <= 1'b0;
        else         flag <= (blank_cnt == 0) ? dec : 1'b0;
    end

endmodule

`default_nettype wire
