// Sampler offset finder: convergence on a sweeping DCO phase at the tt and ff periods, the offset kept once
// tracking ends, and a sampler whose words tell nothing.
`timescale 1ps/1ps
module tb_offset_finder;

    logic              ref_clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              track = 1'b0, clear = 1'b0, divider_running = 1'b0, word_ok = 1'b1;
    logic [6:0]        rise_tap = '0, fall_tap = '0;
    logic [4:0]        div_r = '0, div_f = '0;
    logic [10:0]       period = 11'd424;
    logic signed [5:0] offset;
    logic [6:0]        checked, wrong;
    logic signed [5:0] kept;

    offset_finder dut (
        .ref_clk, .rst_n, .track, .clear, .divider_running, .word_ok, .rise_tap, .fall_tap, .div_r, .div_f,
        .period, .offset, .checked, .wrong
    );

    always #2000 ref_clk = ~ref_clk;

    `include "tb_check.svh"

    // One reference: the last rising edge a random part of a period before tap 0, the falling edge half a
    // period before it, and the words equal unless the DCO is high at the decision (truth in 1/16 tap)
    int seed = 5;
    task automatic reference(input int truth, input bit random_level);
        int rise, fall, since;
        bit high;
        rise = $urandom(seed) % period;
        seed = seed + 1;
        fall = (rise + period / 2) % period;
        since = (rise + truth) % period;
        high = random_level ? $urandom(seed) % 2 : since < period / 2;
        @(posedge ref_clk);
        #1000;
        div_r = 5'd5;
        div_f = high ? 5'd4 : 5'd5;
        // the taps come registered from the TDC decode on the same edge as the finder's words
        @(negedge ref_clk);
        #100;
        rise_tap = 7'((rise + 8) / 16);
        fall_tap = 7'((fall + 8) / 16);
    endtask

    task automatic run(input int truth, input int count, input bit random_level);
        for (int k = 0; k < count; k++) reference(truth, random_level);
    endtask

    function automatic int folded(input int truth);
        int taps, span;
        taps = (truth + 8) / 16;
        span = (period + 8) / 16;
        return (2 * taps > span) ? taps - span : taps;
    endfunction

    initial begin
        #10_000 rst_n = 1'b1;
        track = 1'b1;
        divider_running = 1'b1;

        // tt at 25.7: the sampler 32.8 taps after tap 0, 6.3 taps on from a period of 26.5
        run(32 * 16 + 12, 160, 1'b0);
        check("tt 25.7: offset within a tap of 6", offset >= 6'sd5 && offset <= 6'sd7);
        @(negedge ref_clk) clear = 1'b1;
        @(negedge ref_clk) clear = 1'b0;
        run(32 * 16 + 12, 70, 1'b0);
        check("tt 25.7: a window checked with few wrong levels", checked == 7'd64 && wrong <= 7'd8);

        // ff at 18.3: 46.5 taps after tap 0 with a 52.2-tap period, so 5.7 taps before it
        period = 11'd835;
        run(46 * 16 + 8, 200, 1'b0);
        check("ff 18.3: offset within a tap of -6", offset >= -6'sd7 && offset <= -6'sd5);

        // tracking ends, then a start at the tt period, where -6 refolded would read +19
        @(posedge ref_clk) track = 1'b0;
        run(46 * 16 + 8, 2, 1'b0);
        kept = offset;
        period = 11'd424;
        run(46 * 16 + 8, 8, 1'b0);
        check("after tracking: the offset kept signed at another period", offset == kept);
        @(posedge ref_clk) track = 1'b1;
        period = 11'd835;

        // a sampler that tells nothing leaves half its levels wrong
        @(negedge ref_clk) clear = 1'b1;
        @(negedge ref_clk) clear = 1'b0;
        run(46 * 16 + 8, 70, 1'b1);
        check("random levels: the window shows more than a quarter wrong", checked == 7'd64 && wrong > 7'd16);

        // words from a held divider are not used
        @(negedge ref_clk) clear = 1'b1;
        @(negedge ref_clk) clear = 1'b0;
        divider_running = 1'b0;
        run(46 * 16 + 8, 70, 1'b1);
        check("held divider: nothing checked", checked == 7'd0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
