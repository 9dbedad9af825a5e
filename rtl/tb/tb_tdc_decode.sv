// TDC decoder: edge taps in both polarities, period average, restart, normalisation, bubbles, damaged words.
`timescale 1ps/1ps
module tb_tdc_decode;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [71:0] q = '0;
    logic        average = 1'b0;
    logic        load_period = 1'b0;
    logic        restart = 1'b0;
    logic [10:0] period_preset = 11'd320;
    logic [6:0]  rise_tap, fall_tap, frac64;
    logic        word_ok, pair_seen, no_pair, fresh;
    logic [10:0] period;
    logic [13:0] recip;

    tdc_decode dut (.*);

    always #2000 ref_clk = ~ref_clk;

    int failures = 0;
    task automatic check(input string name, input logic ok);
        if (!ok) begin
            failures++;
            $display("FAIL %s (rise %0d fall %0d ok %0d frac %0d period %0.4f recip %0d)", name, rise_tap,
                     fall_tap, word_ok, frac64, real'(period) / 16.0, recip);
        end else begin
            $display("ok   %s", name);
        end
    endtask

    // Word of a DCO with period_taps and its last rising edge rise_at taps before REF (half-tap sampling).
    // q[i] = 1 when the DCO was high at i taps (plus half a tap) before REF.
    function automatic logic [71:0] word_for(input real period_taps, input real rise_at);
        logic [71:0] w;
        real since;
        for (int i = 0; i < 72; i++) begin
            since = rise_at - (i + 0.5);
            since = since - period_taps * $floor(since / period_taps);
            w[i] = since < period_taps / 2.0;
        end
        return w;
    endfunction

    // The word is captured on the falling edge; the average takes it on the falling edge after that
    task automatic apply(input logic [71:0] w);
        @(posedge ref_clk);
        #1 q = w;
        @(negedge ref_clk);
        #1;
    endtask

    task automatic settle();
        @(negedge ref_clk);
        #1;
    endtask

    real mean;
    int hits;

    initial begin
        #5000 rst_n = 1'b1;

        // Preset 20 taps
        load_period = 1'b1;
        settle();
        load_period = 1'b0;
        settle();
        check("preset period and reciprocal", period == 11'd320 && recip == 14'd3277);

        // High at REF: last rising edge 10 taps back, falling 22
        apply(word_for(24.0, 10.0));
        check("rising edge nearer: taps", word_ok && rise_tap == 7'd10 && fall_tap == 7'd22 && pair_seen);
        check("rising edge nearer: 10/20 of a period is 32/64", frac64 == 7'd32);

        // Low at REF: last falling edge 8 taps back, rising 20
        apply(word_for(24.0, 20.0));
        check("falling edge nearer: taps", word_ok && rise_tap == 7'd20 && fall_tap == 7'd8);
        check("falling edge nearer: 20/20 of a period is 64/64", frac64 == 7'd64);

        // Sixteen words of a 30-tap DCO at scattered phases average to exactly 30
        for (int k = 0; k < 16; k++) begin
            apply(word_for(30.0, 1.0 + (k * 7) % 29));
            average = 1'b1;
        end
        settle();
        average = 1'b0;
        check("period average of a 30-tap DCO", period == 11'd480);
        settle();
        check("reciprocal follows the period", recip == 14'd2185);
        apply(word_for(30.0, 15.0));
        check("normalised fraction at half a period", frac64 == 7'd32);

        // A 26.25-tap DCO: spacings of 26 and 27 average to within a sixteenth of a tap
        for (int k = 0; k < 32; k++) begin
            apply(word_for(26.25, 0.7 + k * 0.83));
            average = 1'b1;
        end
        settle();
        average = 1'b0;
        mean = real'(period) / 16.0;
        $display("     26.25-tap DCO reads %0.4f taps", mean);
        check("fractional period", mean > 26.1 && mean < 26.4);

        // A restart drops the samples so far, including the captured word, and makes the next estimate from
        // four samples; sixteen make each estimate after it
        average = 1'b1;
        for (int k = 0; k < 7; k++) apply(word_for(40.0, 3.0 + k * 5));
        restart = 1'b1;
        apply(word_for(22.0, 2.0));
        restart = 1'b0;
        check("a restart clears the fresh flag", !fresh);
        hits = 0;
        for (int k = 1; k < 4; k++) begin
            apply(word_for(22.0, 2.0 + k * 7));
            hits += int'(fresh);
        end
        apply(word_for(20.0, 2.0));
        check("the first estimate after a restart comes from four samples, without the earlier ones",
              hits == 0 && fresh && period == 11'd352);
        for (int k = 1; k < 16; k++) apply(word_for(20.0, 2.0 + (k * 7) % 19));
        check("then sixteen samples make each estimate", period == 11'd352);
        apply(word_for(20.0, 5.0));
        check("the next window is the sixteen-sample mean", period == 11'd320 && fresh);
        average = 1'b0;

        // A single-tap bubble is removed
        apply(word_for(24.0, 10.0) ^ (72'd1 << 5));
        check("bubble at tap 5 is filtered", word_ok && rise_tap == 7'd10 && fall_tap == 7'd22);

        // A two-tap pulse marks the word as damaged
        apply(word_for(24.0, 10.0) ^ (72'd3 << 15));
        check("two-tap pulse flags the word", !word_ok);
        apply('0);
        check("an all-zero word is flagged", !word_ok);
        apply('1);
        check("an all-one word is flagged", !word_ok);

        // A 64-tap DCO with its edges placed so no like pair fits: flagged after 16 references
        hits = 0;
        for (int k = 0; k < 16; k++) begin
            apply(word_for(64.0, 40.0));
            average = 1'b1;
            if (pair_seen) hits++;
        end
        settle();
        check("no like pair in a 64-tap DCO at this phase", hits == 0 && word_ok);
        check("window without a pair is flagged", no_pair);
        apply(word_for(30.0, 12.0));
        settle();
        check("a pair clears the flag", !no_pair);

        // Interpolated reciprocal for 25.5 taps: 65536/25.5 = 2570.0
        average = 1'b0;
        period_preset = 11'd408;
        load_period = 1'b1;
        settle();
        load_period = 1'b0;
        settle();
        check("interpolated reciprocal within 0.1%", recip >= 14'd2568 && recip <= 14'd2573);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #10_000_000;
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
