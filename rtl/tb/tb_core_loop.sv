// Closed loop around behavioural DCO, TDC, divider and sampler: start, lock, cancellation, standby and wake.
`timescale 1fs/1fs
module tb_core_loop;

    parameter real FCW = 20.625;
    parameter real START_ERROR = 1.0e-3;
    parameter real TDC_STEP_FS = 6_000;
    parameter real TDC_OFFSET_FS = 20_000;
    parameter int  DITHER = 1;
    parameter real SKEW_FS = 30_000;
    parameter int  RESTART_LAG = 16;
    parameter int  CHECK_CANCEL = 1;

    localparam real REF_HALF_FS = 2_000_000;
    // The gains are config_regs' reset values. The DCO's fine step is the one the default fine-gain word of
    // 512 describes (8 / 512 periods a reference), so the loop runs at its designed bandwidth.
    localparam real FINE_HZ = 250e6 * 8.0 / 512.0;
    // akeclk_top's width
    localparam int  DITHER_BITS = 18;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [71:0] tdc_q = '0;
    logic [4:0]  div_r, div_f;
    logic        start = 1'b0;
    logic        standby = 1'b0;
    logic        cancel_en = 1'b1;

    logic [6:0]  coarse;
    logic [63:0] fine;
    logic [3:0]  p;
    logic        div_rst_n, dco_en, tdc_en, locked, loop_closed, lock_lost, fine_rail, no_pair;
    logic        word_error, count_slip, count_miss;
    logic [6:0]  fine_code;
    logic signed [13:0] theta;
    logic        dco, div_out;

    akeclk_core #(.WAKE_REFS(1), .DITHER_BITS(DITHER_BITS)) dut (
        .ref_clk, .rst_n, .tdc_q, .div_r, .div_f, .start, .standby,
        .n_int(5'(int'($floor(FCW)))), .frac(24'(longint'((FCW - $floor(FCW)) * 16777216.0))),
        .dither_en(1'(DITHER)), .coarse_preset(7'd64), .integral_preset(13'd2048),
        .period_preset(11'(int'(16.0 * 1.0e15 / (FCW * 250e6) / TDC_STEP_FS))), .restart_lag(6'(RESTART_LAG)),
        .sample_offset(6'(int'((TDC_OFFSET_FS + SKEW_FS) / TDC_STEP_FS + 0.5))),
        .kp_track_mantissa(3'd7), .kp_track_shift(4'd4), .ki_track_mantissa(3'd7), .ki_track_shift(4'd9),
        .kp_acquire_mantissa(3'd7), .kp_acquire_shift(4'd3), .ki_acquire_mantissa(3'd7), .ki_acquire_shift(4'd6),
        .fine_gain(12'd512), .gt_code(5'd16), .cancel_en,
        .coarse, .fine, .p, .div_rst_n, .dco_en, .tdc_en, .locked, .loop_closed, .lock_lost, .fine_rail,
        .no_pair, .word_error, .count_slip, .count_miss, .fine_code, .theta
    );

    model_dco #(.CENTRE_HZ(FCW * 250e6 * (1.0 + START_ERROR)), .FINE_HZ(FINE_HZ), .COARSE_HZ(60e6)) oscillator (
        .en(dco_en), .coarse, .fine, .out(dco)
    );
    model_divider #(.SKEW_FS(SKEW_FS), .LATE_FS(8_000)) divider (
        .ref_clk, .dco, .rst_n(div_rst_n), .p, .div_r, .div_f, .out(div_out)
    );

    always #(REF_HALF_FS) ref_clk = ~ref_clk;

    `include "model_tdc.svh"

    // True phase of the DCO against the reference, in periods, at each REF edge
    longint rises = 0;
    real    last_rise = 0.0;
    always @(posedge dco) begin
        rises++;
        last_rise = $realtime;
    end

    longint refs = 0;
    real phase_now;
    always @(posedge ref_clk) begin
        refs++;
        phase_now = real'(rises) + ($realtime - last_rise) / oscillator.period_fs - FCW * real'(refs);
    end

    // Per-reference trace with +trace (+from=N): the decode just before the rising edge that registers it
    int trace_from = 0;
    initial void'($value$plusargs("from=%d", trace_from));
    always @(posedge ref_clk) begin
        #(REF_HALF_FS * 2 - 1000);
        if ($test$plusargs("trace") && refs >= trace_from && refs < trace_from + 120)
            $display("word %0d cycle %0d/%0d true offset %0d len %0d | tap r %0d f %0d fall %0d w %b idx %0d offsets %b pred %0d centre %0d found %0d moved %0d meas %0d | theta %0d corr %0d ef %0d P %0d fine %0d true %0.3f",
                     refs, divider.cycle_at_ref, dut.decode.cycle_index, divider.offset_at_ref, divider.length_at_ref,
                     dut.rise_tap, dut.fall_tap, dut.decode.used_fall, dut.decode.word, dut.decode.cycle_index,
                     dut.decode.offsets, dut.decode.predicted, dut.decode.centre, dut.decode.found, dut.decode.moved,
                     dut.decode.measured, theta, dut.correction, dut.error_full, dut.cancel.history[0], fine_code,
                     phase_now);
    end

    always @(posedge count_slip) $display("     count slipped at reference %0d", refs);
    always @(posedge count_miss) $display("     count unplaced at reference %0d", refs);

    `include "tb_check.svh"

    // Waits up to limit references for lock and returns the count, or -1
    task automatic wait_lock(input int limit, output int count);
        count = -1;
        for (int k = 1; k <= limit; k++) begin
            @(posedge ref_clk);
            if (locked) begin
                count = k;
                break;
            end
        end
    endtask

    // RMS of the true phase about its mean over count references, and its power in the bins within
    // f_ref/128 of f_ref/2 (Hann window), where the eight-tap average has its null
    localparam int SPAN = 1024;
    real samples [SPAN];

    task automatic phase_rms(input int count, output real rms, output real half_band, output int still_locked);
        real sum, sum_sq, window, re, im, angle, steps, steps_sq;
        int outside;
        sum = 0.0;
        sum_sq = 0.0;
        steps_sq = 0.0;
        outside = 0;
        still_locked = 1;
        for (int k = 0; k < count; k++) begin
            @(posedge ref_clk);
            #1;
            if (k < SPAN) samples[k] = phase_now;
            sum += phase_now;
            sum_sq += phase_now * phase_now;
            if (!locked) still_locked = 0;
            // lock error in TDC steps, as the detector sees it
            steps = real'(dut.error_full) / 1024.0 * real'(dut.period) / 16.0;
            steps_sq += steps * steps;
            if (!dut.lock.in_window) outside++;
        end
        rms = $sqrt(sum_sq / count - (sum / count) * (sum / count));
        $display("     lock error %0.2f TDC steps rms, %0d of %0d references outside +-2 steps",
                 $sqrt(steps_sq / count), outside, count);
        half_band = 0.0;
        for (int bin = SPAN / 2 - SPAN / 128; bin <= SPAN / 2; bin++) begin
            re = 0.0;
            im = 0.0;
            for (int n = 0; n < SPAN; n++) begin
                window = 0.5 - 0.5 * $cos(2.0 * 3.141592653589793 * n / SPAN);
                angle = 2.0 * 3.141592653589793 * bin * n / SPAN;
                re += window * (samples[n] - sum / count) * $cos(angle);
                im -= window * (samples[n] - sum / count) * $sin(angle);
            end
            half_band += re * re + im * im;
        end
    endtask

    int lock_refs, held;
    real rms_on, rms_off, half_on, half_off, cancellation_db;
    int fine_before;

    initial begin
        #10_000_000 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #1 start = 1'b1;

        wait_lock(400, lock_refs);
        $display("     start: locked after %0d references, fine code %0d", lock_refs, fine_code);
        check("locks from preset codes", lock_refs > 0 && lock_refs < 150);
        repeat (200) @(posedge ref_clk);
        phase_rms(SPAN, rms_on, half_on, held);
        $display("     cancellation on: phase %0.4f periods rms, fine %0d", rms_on, fine_code);
        check("holds lock with cancellation on", held == 1);
        check("no slipped or unplaced count in lock", !count_slip && !count_miss && !word_error);
        check("fine code off the rails", !fine_rail);

        cancel_en = 1'b0;
        repeat (100) @(posedge ref_clk);
        phase_rms(SPAN, rms_off, half_off, held);
        cancellation_db = 10.0 * $log10(half_off / half_on);
        $display("     cancellation off: phase %0.4f periods rms; near f_ref/2 the phase is %0.1f dB lower with it on",
                 rms_off, cancellation_db);
        if (CHECK_CANCEL) begin
            check("cancellation lowers the phase near f_ref/2 by 12 dB or more", cancellation_db >= 12.0);
            check("cancellation lowers the total phase wander", rms_off > rms_on);
        end
        cancel_en = 1'b1;
        repeat (100) @(posedge ref_clk);

        // Standby, 0.2% drift, wake
        @(posedge ref_clk);
        #1 standby = 1'b1;
        repeat (3) @(posedge ref_clk);
        fine_before = fine_code;
        check("standby stops the DCO and holds the divider", !dco_en && !tdc_en && !div_rst_n && !locked);
        repeat (250) @(posedge ref_clk);
        check("standby holds the fine code", fine_code == fine_before);
        oscillator.drift = 1.002;
        #1 standby = 1'b0;
        $display("     wake at reference %0d", refs);
        wait_lock(400, lock_refs);
        $display("     wake with 0.2%% drift: locked after %0d references (%0d ns)", lock_refs, lock_refs * 4);
        check("relocks after wake", lock_refs > 0 && lock_refs < 75);
        repeat (100) @(posedge ref_clk);
        phase_rms(400, rms_on, half_on, held);
        check("holds lock after wake", held == 1);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #40_000_000_000;
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
