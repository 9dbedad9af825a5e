// g_T estimator on made-up records: words that carry P with a known gain, the same words with the lag one
// reference short, and an integer word with no modulator activity.
`timescale 1ps/1ps
module tb_gt_estimator;

    logic               ref_clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic               word_valid = 1'b0;
    logic signed [13:0] theta = '0;
    logic signed [14:0] word_step = '0;
    logic [23:0]        frac = '0;
    logic               busy, done, found, inactive;
    logic [4:0]         gt_code;
    logic [3:0]         attempts;

    gt_estimator dut (
        .ref_clk, .rst_n, .start, .abort(1'b0), .word_valid, .theta, .word_step, .frac, .busy, .done, .found,
        .inactive, .gt_code, .attempts
    );

    always #2000 ref_clk = ~ref_clk;

    `include "tb_check.svh"

    // MASH 1-1 of the fraction, as the logic's modulator without dither
    longint acc1, acc2;
    int     carry2_prev;
    function automatic int mash_step(input longint fraction);
        int carry1, carry2;
        acc1 += fraction;
        carry1 = int'(acc1 >> 24);
        acc1 &= 24'hFF_FFFF;
        acc2 += acc1;
        carry2 = int'(acc2 >> 24);
        acc2 &= 24'hFF_FFFF;
        mash_step = carry1 + carry2 - carry2_prev;
        carry2_prev = carry2;
    endfunction

    // Feeds words on the falling edges until the estimator is done. Word i carries gain * P through y[i - lag]
    // in 1/64 period, plus a small fixed pattern for the TDC, and the step of P through y[i - 2] that the core
    // lines up with it.
    localparam int LIMIT = 600;
    longint p_sum [LIMIT + 4];

    task automatic feed(input real gain, input int lag, input longint fraction);
        int y, noise, n;
        acc1 = 0;
        acc2 = 0;
        carry2_prev = 0;
        frac = 24'(fraction);
        for (int k = 0; k < 4; k++) p_sum[k] = 0;
        for (int i = 0; i < LIMIT; i++) begin
            n = i + 4;
            y = mash_step(fraction);
            p_sum[n] = p_sum[n - 1] + (longint'(y) <<< 24) - fraction;
            @(negedge ref_clk);
            #100;
            if (done) break;
            noise = ((i * 7) % 5) - 2;
            word_valid = 1'b1;
            theta = 14'($rtoi($floor(64.0 * gain * real'(p_sum[n - lag]) / 16777216.0 + 0.5)) + noise);
            word_step = 15'((p_sum[n - 2] >>> 12) - (p_sum[n - 3] >>> 12));
        end
        word_valid = 1'b0;
    endtask

    task automatic run(input string name, input real gain, input int lag, input longint fraction,
                       output logic [4:0] code, output logic was_found);
        @(negedge ref_clk);
        #100 start = 1'b1;
        @(negedge ref_clk);
        #100 start = 1'b0;
        feed(gain, lag, fraction);
        repeat (2) @(negedge ref_clk);
        code = gt_code;
        was_found = found;
        $display("     %s: g_T code %0d, found %b, inactive %b, attempts %0d", name, code, was_found, inactive,
                 attempts);
    endtask

    logic [4:0] code;
    logic       was_found;

    initial begin
        #10_000 rst_n = 1'b1;

        run("gain 0.75 at 20.625", 0.75, 2, 64'hA0_0000, code, was_found);
        check("gain 0.75 gives code 12", was_found && code == 5'd12 && !inactive);
        run("gain 1.0 at 18.3", 1.0, 2, 64'h4C_CCCD, code, was_found);
        check("gain 1.0 gives code 16", was_found && code == 5'd16);
        run("gain 1.5 at 25.3", 1.5, 2, 64'h4C_CCCD, code, was_found);
        check("gain 1.5 gives code 24", was_found && code == 5'd24);
        run("gain 1.0, P one reference late", 1.0, 1, 64'hA0_0000, code, was_found);
        check("a lag of one reference gives a wrong code", was_found && (code < 5'd13 || code > 5'd19));
        run("integer word", 1.0, 2, 64'd0, code, was_found);
        check("the estimator stopped within its bound", done && !busy);
        check("an integer word keeps code 16, flags it and gives up after four tries",
              !was_found && inactive && code == 5'd16 && attempts == 4'd4 && done);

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
