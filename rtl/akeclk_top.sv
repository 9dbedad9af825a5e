// akeclk logic: register block, calibration and start-up control around the loop core, clocked by REF.
// Everything above the core runs on the REF falling edge, like the core's datapath, so the configuration
// and the calibration's codes reach the loop from flops a whole reference away. During the band search the
// core is held open in its measuring state with the calibration's codes; afterwards the calibrated coarse
// code, integral preset and fine-gain word, and later the estimated g_T, take the place of the registers'.
// The modulator's dither is 18 bits wide here, against 14 in the core's own default. A 14-bit dither leaves too
// little modulator noise near f_ref/2 above the floor to show the cancellation, and 19 or 20 bits slow the relock.
// With DECODE.period_preset at zero (its reset value) the core's period estimate follows the DCO from reset
// and the sampler offset comes from the calibration's readings, so FREQUENCY and START make a whole start.
// A start on the CODES presets then measures the period afresh at those codes before the loop closes.
module akeclk_top #(
    parameter int WAKE_REFS = 1,
    parameter int DITHER_BITS = 18
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_write,
    output logic [31:0] reg_rdata,

    input  logic [71:0] tdc_q,
    input  logic [4:0]  div_r,
    input  logic [4:0]  div_f,
    output logic [6:0]  coarse,
    output logic [63:0] fine,
    output logic [3:0]  p,
    output logic        div_rst_n,
    output logic        dco_en,
    output logic        tdc_en,

    output logic        locked,
    output logic        busy,
    output logic        cal_failed,
    output logic        lock_lost,
    output logic        refused
);

    // Configuration
    logic        start, stop, standby, dither_en, cancel_en, calibrate, estimate_gt;
    logic [4:0]  n_int;
    logic [23:0] frac;
    logic [6:0]  coarse_preset;
    logic [12:0] integral_preset;
    logic [10:0] period_preset;
    logic [5:0]  restart_lag;
    logic signed [5:0] sample_offset;
    logic        measure_decode;
    logic [2:0]  kp_track_mantissa, ki_track_mantissa, kp_acquire_mantissa, ki_acquire_mantissa;
    logic [3:0]  kp_track_shift, ki_track_shift, kp_acquire_shift, ki_acquire_shift;
    logic [11:0] fine_gain;
    logic [4:0]  gt_code;

    // Start-up control
    logic [3:0]  state;
    logic        calibrating, cal_start, est_start, abort, core_start, keep_period, restart_period;
    logic        load_config, load_results, apply_gt;
    logic        set_cal_failed, set_lock_lost, set_gt_inactive, set_fine_rail, clear_failure;
    logic [2:0]  fail_cause;

    // Core
    logic        loop_closed, core_lock_lost, fine_rail, no_pair, word_error, count_slip, count_miss;
    logic        word_valid, word_miss, word_slip;
    logic [6:0]  fine_code;
    logic signed [13:0] theta;
    logic signed [17:0] error_full;
    logic signed [14:0] word_step;
    logic [6:0]  rise_tap, fall_tap;
    logic        word_ok;
    logic [10:0] period;
    logic        period_fresh;

    // Calibration and estimator
    logic        measure, cal_busy, cal_done, cal_failure;
    logic [2:0]  cal_cause;
    logic        finding, find_clear;
    logic [6:0]  offset_checked, offset_wrong;
    logic signed [5:0] found_offset, core_sample_offset;
    logic [6:0]  trial_coarse, trial_fine, result_coarse;
    logic [12:0] result_integral;
    logic [11:0] result_fine_gain;
    logic        est_busy, est_done, est_found, est_inactive;
    logic [4:0]  est_gt_code;
    logic [3:0]  est_attempts;

    // Codes, fine gain and g_T in force
    logic [6:0]  active_coarse;
    logic [12:0] active_integral;
    logic [11:0] active_fine_gain;
    logic [4:0]  active_gt_code;

    config_regs registers (
        .ref_clk, .rst_n, .addr(reg_addr), .wdata(reg_wdata), .write(reg_write), .busy,
        .set_cal_failed, .fail_cause, .set_lock_lost, .set_gt_inactive, .set_fine_rail, .clear_failure,
        .locked, .loop_closed, .dco_stopped(!dco_en), .no_pair, .word_error, .count_slip, .count_miss,
        .state, .attempts(est_attempts), .result_coarse(active_coarse), .result_integral(active_integral),
        .result_fine_gain(active_fine_gain), .result_gt_code(active_gt_code),
        .rdata(reg_rdata), .start, .stop, .standby, .dither_en, .cancel_en, .calibrate, .estimate_gt,
        .n_int, .frac, .coarse_preset, .integral_preset, .period_preset, .restart_lag, .sample_offset,
        .measure_decode, .kp_track_mantissa, .kp_track_shift, .ki_track_mantissa, .ki_track_shift,
        .kp_acquire_mantissa, .kp_acquire_shift, .ki_acquire_mantissa, .ki_acquire_shift,
        .fine_gain, .gt_code, .cal_failed, .lock_lost, .refused
    );

    startup control (
        .ref_clk, .rst_n, .start, .stop, .standby, .calibrate, .estimate_gt, .cal_done, .cal_failed(cal_failure),
        .cal_cause, .est_done, .est_found, .est_inactive, .locked, .fine_rail, .period_free(measure_decode),
        .period_fresh, .state, .busy, .calibrating, .cal_start, .est_start, .abort, .core_start, .keep_period,
        .restart_period, .load_config, .load_results, .apply_gt, .set_cal_failed,
        .fail_cause, .set_lock_lost, .set_gt_inactive, .set_fine_rail, .clear_failure
    );

    // Taken from the registers at a start and replaced by the calibration's results
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            active_coarse    <= 7'd64;
            active_integral  <= 13'd2048;
            active_fine_gain <= 12'd512;
            active_gt_code   <= 5'd16;
        end else if (load_config) begin
            active_coarse    <= coarse_preset;
            active_integral  <= integral_preset;
            active_fine_gain <= fine_gain;
            active_gt_code   <= estimate_gt ? 5'd16 : gt_code;
        end else if (load_results) begin
            active_coarse    <= result_coarse;
            active_integral  <= result_integral;
            active_fine_gain <= result_fine_gain;
        end else if (apply_gt) begin
            active_gt_code   <= est_gt_code;
        end
    end

    // The measuring words are the lock error, which needs P removed whole: g_T is held at 16 meanwhile.
    // On the reference that loads the results the active codes still hold the registers' presets, so the
    // core takes the results directly. A reference at the presets would put a spacing from another band
    // into the period estimate that the loop closes on.
    logic [6:0]  core_coarse_preset;
    logic [12:0] core_integral_preset;
    logic [4:0]  core_gt_code;
    assign core_coarse_preset   = calibrating ? trial_coarse : load_results ? result_coarse : active_coarse;
    assign core_integral_preset = calibrating ? {trial_fine, 6'd0} : load_results ? result_integral : active_integral;
    assign core_gt_code         = calibrating ? 5'd16 : active_gt_code;

    // Divider cycle count from the sampler
    logic [2:0] gray;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) gray <= '0;
        else        gray <= div_r[4:2];
    end

    calibrator search (
        .ref_clk, .rst_n, .start(cal_start), .abort, .word_valid, .word_slip, .error_full, .gray,
        .offset_checked, .offset_wrong, .measure,
        .coarse(trial_coarse), .fine(trial_fine), .busy(cal_busy), .done(cal_done), .failed(cal_failure),
        .fail_cause(cal_cause), .finding, .find_clear, .result_coarse, .result_integral, .result_fine_gain
    );

    // Sampler offset from the calibration's own words, unless DECODE gives it
    offset_finder finder (
        .ref_clk, .rst_n, .track(measure), .clear(find_clear), .divider_running(div_rst_n), .word_ok, .rise_tap,
        .fall_tap, .div_r, .div_f, .period, .offset(found_offset), .checked(offset_checked), .wrong(offset_wrong)
    );
    assign core_sample_offset = measure_decode ? found_offset : sample_offset;

    gt_estimator estimator (
        .ref_clk, .rst_n, .start(est_start), .abort(abort || cal_start), .word_valid, .theta, .word_step, .frac, .busy(est_busy),
        .done(est_done), .found(est_found), .inactive(est_inactive), .gt_code(est_gt_code),
        .attempts(est_attempts)
    );

    akeclk_core #(.WAKE_REFS(WAKE_REFS), .DITHER_BITS(DITHER_BITS)) core (
        .ref_clk, .rst_n, .tdc_q, .div_r, .div_f, .start(core_start), .standby, .measure, .keep_period,
        .n_int, .frac, .dither_en, .coarse_preset(core_coarse_preset), .integral_preset(core_integral_preset),
        .free_period(measure_decode), .restart_period, .period_preset, .restart_lag, .sample_offset(core_sample_offset),
        .kp_track_mantissa, .kp_track_shift, .ki_track_mantissa, .ki_track_shift,
        .kp_acquire_mantissa, .kp_acquire_shift, .ki_acquire_mantissa, .ki_acquire_shift,
        .fine_gain(active_fine_gain), .gt_code(core_gt_code), .cancel_en,
        .coarse, .fine, .p, .div_rst_n, .dco_en, .tdc_en, .locked, .loop_closed, .lock_lost(core_lock_lost),
        .fine_rail, .no_pair, .word_error, .count_slip, .count_miss, .fine_code, .theta, .word_valid,
        .word_miss, .word_slip, .error_full, .word_step, .rise_tap, .fall_tap, .word_ok, .period, .period_fresh
    );

endmodule
