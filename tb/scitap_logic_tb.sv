// Self-checking bench of scitap_logic against a chip-level reference model.
`timescale 1ns / 1ps
`default_nettype none

module scitap_logic_tb;

    localparam int TAPS       = 15;
    localparam int BLANK      = 5;     // edges after a release with flag held at 0
    localparam int BOOST_FALL = 3;     // boost ends at this edge after a release
    localparam int CHIPS      = 20000;
    localparam int SHOW       = 12;    // mismatches printed in words
    localparam real T         = 100.0;

    // stimulus
    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd;
    logic [3:0]  sample_in;
    logic [14:0] code;
    logic [6:0]  thresh_in;
    logic        dec;

    // design under test
    logic [44:0] pon, non;
    logic [6:0]  thr;
    logic        boost, flag;
    logic [3:0]  sample_out;

    scitap_logic dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .sample_in(sample_in), .code(code),
        .thresh_in(thresh_in), .dec(dec), .pon(pon), .non(non), .thr(thr),
        .boost(boost), .flag(flag), .sample_out(sample_out)
    );

    // co-simulation wrapper, packed at its documented bits
    wire [31:0] din;
    wire [31:0] dout3, dout2, dout1, dout0;
    assign din[0]     = clk;
    assign din[1]     = rst_n;
    assign din[2]     = pd;
    assign din[6:3]   = sample_in;
    assign din[21:7]  = code;
    assign din[28:22] = thresh_in;
    assign din[29]    = dec;
    assign din[31:30] = 2'b00;
    scitap_cosim cosim (.din(din), .dout3(dout3), .dout2(dout2), .dout1(dout1), .dout0(dout0));
    wire [127:0] dout = {dout3, dout2, dout1, dout0};

    // --- reference model, at the level of chips --------------------------------

    logic [3:0] m_samples [TAPS];   // m_samples[k]: the sample k chips old
    logic [6:0] m_thresh;
    int         m_edges;            // rising edges since the last release
    logic       m_flag;

    function automatic logic m_running();
        return rst_n === 1'b1 && pd === 1'b0;
    endfunction

    // reset clears the register; pd or reset restarts the release count
    always @(negedge rst_n) begin
        for (int k = 0; k < TAPS; k++) m_samples[k] = 4'd0;
        m_thresh = 7'd0;
    end
    always @(negedge rst_n or posedge pd) begin
        m_edges = 0;
        m_flag  = 1'b0;
    end

    // one chip: shift, take the threshold, register dec past the blanking
    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            for (int k = TAPS - 1; k > 0; k--) m_samples[k] = m_samples[k-1];
            m_samples[0] = sample_in;
            m_thresh = thresh_in;
        end
        if (m_running()) begin
            if (m_edges < 1000) m_edges++;
            m_flag = (m_edges > BLANK) ? dec : 1'b0;
        end
    end

    // expected outputs
    logic [44:0] e_pon, e_non;
    logic [6:0]  e_thr;
    logic        e_boost, e_flag;
    logic [3:0]  e_sample_out;

    task automatic expect_now();
        logic sgn, neg;
        for (int k = 0; k < TAPS; k++) begin
            sgn = m_samples[k][3];
            neg = sgn ^ code[k];        // product sign: 1 is negative
            for (int i = 0; i < 3; i++) begin
                e_pon[3*k+i] = m_running() && !neg && m_samples[k][i];
                e_non[3*k+i] = m_running() &&  neg && m_samples[k][i];
            end
        end
        e_thr        = m_running() ? m_thresh : 7'd0;
        e_boost      = m_running() && m_edges < BOOST_FALL;
        e_flag       = m_running() ? m_flag : 1'b0;
        e_sample_out = m_samples[TAPS-1];
    endtask

    // --- checks ------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;
    int chip     = -1;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOW)
            $display("mismatch at %0.1f ns (chip %0d): %s", $realtime, chip, what);
    endtask

    task automatic check(input string where);
        logic [103:0] got;
        got = {pon, non, thr, boost, flag, sample_out};
        expect_now();
        checks++;
        if ($isunknown(got))
            fail($sformatf("%s: an output is unknown or floating (pon %b non %b thr %b boost %b flag %b sample_out %b)",
                           where, pon, non, thr, boost, flag, sample_out));
        else begin
            if (pon !== e_pon)   fail($sformatf("%s: pon %h, model %h", where, pon, e_pon));
            if (non !== e_non)   fail($sformatf("%s: non %h, model %h", where, non, e_non));
            if (thr !== e_thr)   fail($sformatf("%s: thr %0d, model %0d", where, thr, e_thr));
            if (boost !== e_boost)
                fail($sformatf("%s: boost %b, model %b (%0d edges since release)", where, boost, e_boost, m_edges));
            if (flag !== e_flag)
                fail($sformatf("%s: flag %b, model %b (%0d edges since release)", where, flag, e_flag, m_edges));
            if (sample_out !== e_sample_out)
                fail($sformatf("%s: sample_out %h, model %h", where, sample_out, e_sample_out));
        end
        if ($isunknown(dout) || dout[127:103] !== 25'd0 || dout[44:0] !== pon || dout[89:45] !== non
            || dout[96:90] !== thr || dout[97] !== boost || dout[98] !== flag || dout[102:99] !== sample_out)
            fail($sformatf("%s: cosim word %h against pon %h non %h thr %h boost %b flag %b sample_out %h",
                           where, dout, pon, non, thr, boost, flag, sample_out));
    endtask

    // outputs move only at a rising edge, pd, rst_n or a new code
    realtime cause_at = 0.0;
    always @(posedge clk) cause_at = $realtime;
    always @(pon or non or thr or boost or flag or sample_out)
        if ($realtime != cause_at && $realtime > 0.0)
            fail($sformatf("an output moved between edges (last edge or pd, rst_n, code at %0.1f ns)", cause_at));

    // --- stimulus ------------------------------------------------------------------

    // xorshift32, fixed seed
    logic [31:0] rng = 32'h5c17_a901;
    function automatic logic [31:0] rand32();
        rng ^= rng << 13;
        rng ^= rng >> 17;
        rng ^= rng << 5;
        return rng;
    endfunction
    function automatic int below(input int n);
        return int'(rand32() % n);
    endfunction

    // coverage of the asynchronous cases: [high phase, low phase]
    int pd_rise[2], pd_fall[2], rst_fall[2], rst_rise[2];
    int pd_running = 0, flags_raised = 0, boost_seen = 0;

    // the next chip's high (phase 0) or low (phase 1) half, 2 to 47 ns in
    task automatic at_phase(input int phase);
        real t;
        t = 2.0 + below(4500) / 100.0;
        @(posedge clk);
        #(t + 50.0 * phase);
    endtask

    // pd, rst_n and code mark the instant at which outputs may move
    task automatic set_pd(input logic v);
        cause_at = $realtime;
        pd = v;
    endtask
    task automatic set_rst_n(input logic v);
        cause_at = $realtime;
        rst_n = v;
    endtask

    always #(T / 2) clk = ~clk;   // rises at 50, 150, ...: chip n starts at 50 + 100 n

    // five checks a chip, and one after every asynchronous event
    initial begin
        #0.5 check("start");
        forever begin
            @(posedge clk); chip++;
            #0.5  check("after the rising edge");
            #48.5 check("before the falling edge");
            #3.0  check("after the inputs changed");
            #4.0  check("after dec changed");
            #43.0 check("before the rising edge");
        end
    end
    always @(rst_n or pd) #0.2 check("after pd or rst_n moved");

    always @(posedge pd)    pd_rise[!clk]++;
    always @(negedge pd)    pd_fall[!clk]++;
    always @(negedge rst_n) if ($realtime > 0.0) rst_fall[!clk]++;
    always @(posedge rst_n) rst_rise[!clk]++;
    always @(posedge pd)    if (rst_n === 1'b1 && chip > 0) pd_running++;
    always @(posedge flag) flags_raised++;
    always @(posedge boost) boost_seen++;

    // inputs change at clk's fall, dec 5 ns later
    initial begin
        sample_in = '0; thresh_in = '0; dec = 1'b0;
        code = 15'b000111101011001;
        forever begin
            @(negedge clk);
            #1.0;
            sample_in = rand32();
            thresh_in = rand32();
            if (below(64) == 0) begin
                cause_at = $realtime;
                code = rand32();
            end
            #4.0 dec = rand32() & 1;
        end
    end

    // the sequence of pd and rst_n
    int phase, gap;
    initial begin
        // reset test: rst_n low from time 0
        rst_n = 1'b0;
        pd    = 1'b0;
        repeat (4) @(posedge clk);
        at_phase(1);
        set_rst_n(1'b1);

        // the named cases, each phase in turn
        repeat (20) @(posedge clk);
        for (phase = 0; phase < 2; phase++) begin
            // pd while running, released in either phase
            at_phase(phase); set_pd(1'b1);
            repeat (5) @(posedge clk);
            at_phase(phase); set_pd(1'b0);
            repeat (20) @(posedge clk);
            at_phase(1 - phase); set_pd(1'b1);
            repeat (3) @(posedge clk);
            at_phase(phase); set_pd(1'b0);
            // pd again within the blanking
            repeat (BLANK - 2) @(posedge clk);
            at_phase(1 - phase); set_pd(1'b1);
            repeat (2) @(posedge clk);
            at_phase(1 - phase); set_pd(1'b0);
            repeat (20) @(posedge clk);
            // reset in either phase, then reset under pd
            at_phase(phase); set_rst_n(1'b0);
            repeat (2) @(posedge clk);
            at_phase(1 - phase); set_rst_n(1'b1);
            repeat (20) @(posedge clk);
            at_phase(1 - phase); set_pd(1'b1);
            at_phase(phase); set_rst_n(1'b0);
            repeat (3) @(posedge clk);
            at_phase(phase); set_pd(1'b0);
            repeat (3) @(posedge clk);
            at_phase(phase); set_rst_n(1'b1);
            repeat (20) @(posedge clk);
        end

        // random episodes to the end
        while (chip < CHIPS) begin
            gap = 1 + below(40);
            repeat (gap) @(posedge clk);
            phase = below(2);
            at_phase(phase);
            case (below(3))
                0, 1: begin
                    set_pd(1'b1);
                    repeat (below(6)) @(posedge clk);
                    phase = below(2); at_phase(phase);
                    set_pd(1'b0);
                end
                default: begin
                    set_rst_n(1'b0);
                    repeat (below(4)) @(posedge clk);
                    phase = below(2); at_phase(phase);
                    set_rst_n(1'b1);
                end
            endcase
        end

        // every case met
        for (int p = 0; p < 2; p++)
            if (pd_rise[p] == 0 || pd_fall[p] == 0 || rst_fall[p] == 0 || rst_rise[p] == 0)
                fail($sformatf("a case was never run in the %s phase", p ? "low" : "high"));
        if (pd_running == 0) fail("pd never rose while running");
        if (flags_raised < 100) fail($sformatf("flag rose only %0d times", flags_raised));

        $display("chips %0d, checks %0d, flags %0d, boosts %0d, pd while running %0d",
                 chip + 1, checks, flags_raised, boost_seen, pd_running);
        $display("pd rise (high, low) %0d %0d, pd fall %0d %0d, rst_n fall %0d %0d, rst_n rise %0d %0d",
                 pd_rise[0], pd_rise[1], pd_fall[0], pd_fall[1],
                 rst_fall[0], rst_fall[1], rst_rise[0], rst_rise[1]);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // watchdog
    initial begin
        #((CHIPS + 1000) * T);
        $display("watchdog: the bench did not end");
        $fatal(1);
    end

endmodule

`default_nettype wire
