// Cancellation: known P sequence, the two-reference lag, g_T scaling and the enable.
`timescale 1ps/1ps
module tb_noise_filter;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        clear = 1'b1;
    logic        step = 1'b0;
    logic [4:0]  n_int = 5'd20;
    logic [23:0] frac = 24'h500000;
    logic        dither_en = 1'b1;
    logic signed [2:0] y;
    logic [3:0]  p, p_prev, p_prev2;
    logic [4:0]  gt_code = 5'd16;
    logic        cancel_en = 1'b1;
    logic signed [13:0] theta = '0;
    logic signed [17:0] correction, error_full;
    logic signed [14:0] p_step;

    // The modulator supplies a dithered y in -1..+2 for alpha = 5/16
    mash #(.DITHER_BITS(14)) source (
        .ref_clk, .rst_n, .clear, .run(step), .n_int, .frac, .dither_en, .y, .p, .p_prev, .p_prev2
    );
    noise_filter dut (
        .ref_clk, .rst_n, .clear, .step, .y, .frac, .gt_code, .cancel_en, .theta, .correction, .error_full, .p_step
    );

    always #2000 ref_clk = ~ref_clk;

    `include "tb_check.svh"

    // P in 1/16 period, P[n] = sum over k <= n of (y[k] - alpha), counted from the modulator's first word
    localparam int COUNT = 600;
    localparam int BASE = 16;
    int p16[-BASE:COUNT];

    function automatic int p_at(input int n);
        return (n < -BASE) ? 0 : p16[n];
    endfunction

    // Expected words for the phase read at REF n with P taken through y[n - lag]
    function automatic int moving(input int n, input int lag);
        int sum;
        sum = 0;
        for (int k = 0; k < 8; k++) sum += p_at(n - lag - k);
        return sum;
    endfunction

    int theta64, want_corr, want_full, lag1_hits, lag3_hits, bad_corr, bad_full, bad_step;
    int spread, gain;

    initial begin
        for (int k = -BASE; k <= COUNT; k++) p16[k] = 0;
        #5000 rst_n = 1'b1;
        @(posedge ref_clk);
        clear = 1'b0;
        step = 1'b1;

        // After the falling edge that captures word n the correction for word n is ready, and the lock
        // error is formed for word n - 1 from the phase registered on that edge. With g_T = 16 the
        // correction is exactly P[n-2] - MA8(P) and the lock error of theta = P[n-3] is zero.
        bad_corr = 0;
        bad_full = 0;
        bad_step = 0;
        lag1_hits = 0;
        lag3_hits = 0;
        for (int n = 0; n < COUNT; n++) begin
            if (n == 300) gt_code = 5'd12;
            gain = (n < 300) ? 16 : 12;
            @(negedge ref_clk);
            #1;
            p16[n] = p16[n - 1] + 16 * int'(y);
            p16[n] = p16[n] - 5;
            theta64 = 4 * p_at(n - 3);
            theta = 14'(theta64);
            #1;
            // spread in Q.15, results in Q.10 with the filter's rounding
            spread = 8 * 256 * p_at(n - 2) - 256 * moving(n, 2);
            want_corr = (spread * gain + 256) >>> 9;
            want_full = 16 * theta64 - ((256 * p_at(n - 3) * gain + 32) >>> 6);
            if (n < 300 && want_corr != 1024 * p_at(n - 2) / 16 - 8 * moving(n, 2)) bad_corr++;
            if (n < 300 && want_full != 0) bad_full++;
            if (int'(correction) != want_corr) bad_corr++;
            if (int'(error_full) != want_full) bad_full++;
            if (int'(p_step) != 256 * (p_at(n - 2) - p_at(n - 3))) bad_step++;
            // Lag sensitivity: a word one reference early or late would not cancel
            if (n >= 20 && n < 300) begin
                if (p_at(n - 1) != p_at(n - 2)) lag1_hits++;
                if (p_at(n - 3) != p_at(n - 2)) lag3_hits++;
            end
        end
        $display("     %0d correction, %0d lock-error, %0d step mismatches; lag 1 and 3 differ on %0d and %0d of 280",
                 bad_corr, bad_full, bad_step, lag1_hits, lag3_hits);
        check("correction is g_T (P[n-2] - MA8 P) for the word read at REF n", bad_corr == 0);
        check("lock error is theta - g_T P through y[n-2] of its word", bad_full == 0);
        check("P step for the prediction is P[n-2] - P[n-3]", bad_step == 0);
        check("a lag off by one would show", lag1_hits > 100 && lag3_hits > 100);

        // Cancellation off: no correction, the lock error keeps g_T P
        cancel_en = 1'b0;
        @(negedge ref_clk);
        #2 check("cancellation off gives no correction", correction == 0);

        // Clear empties P and its history
        clear = 1'b1;
        repeat (3) @(negedge ref_clk);
        #1 theta = 14'sd0;
        #1 check("clear zeroes the corrections", correction == 0 && error_full == 0 && p_step == 0);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100_000_000;
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
