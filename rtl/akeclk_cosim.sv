// akeclk_core for ngspice d_cosim under Icarus (simulation="ivlng"), configured by parameters.
// The instance sees one input list and one output list, in port order and MSB first within a port. No port is
// wider than 32 bits because the ivlng shim holds each port in one 32-bit word.
`timescale 1ps/1fs
module akeclk_cosim #(
    parameter int N_INT = 20,
    parameter int FRAC = 24'hA00000,
    parameter int DITHER_EN = 0,
    parameter int DITHER_BITS = 14,
    parameter int COARSE_PRESET = 64,
    parameter int INTEGRAL_PRESET = 2048,
    parameter int PERIOD_PRESET = 512,
    parameter int RESTART_LAG = 16,
    parameter int SAMPLE_OFFSET = 0,
    parameter int KP_TRACK_MANTISSA = 1,
    parameter int KP_TRACK_SHIFT = 3,
    parameter int KI_TRACK_MANTISSA = 1,
    parameter int KI_TRACK_SHIFT = 8,
    parameter int KP_ACQUIRE_MANTISSA = 5,
    parameter int KP_ACQUIRE_SHIFT = 3,
    parameter int KI_ACQUIRE_MANTISSA = 5,
    parameter int KI_ACQUIRE_SHIFT = 7,
    parameter int FINE_GAIN = 512,
    parameter int GT_CODE = 16,
    parameter int CANCEL_EN = 1,
    parameter int WAKE_REFS = 1
) (
    input  logic [3:0]  control,
    input  logic [31:0] tdc_high,
    input  logic [31:0] tdc_mid,
    input  logic [7:0]  tdc_low,
    input  logic [4:0]  div_r,
    input  logic [4:0]  div_f,
    output logic [6:0]  coarse,
    output logic [31:0] fine_high,
    output logic [31:0] fine_low,
    output logic [3:0]  p,
    output logic [7:0]  status
);

    logic        ref_clk, rst_n, start, standby;
    logic [71:0] tdc_q;
    assign {ref_clk, rst_n, start, standby} = control;
    assign tdc_q = {tdc_high, tdc_mid, tdc_low};

    logic [63:0] fine;
    logic        div_rst_n, dco_en, tdc_en, locked, loop_closed, lock_lost, fine_rail, no_pair;
    assign {fine_high, fine_low} = fine;
    assign status = {div_rst_n, dco_en, tdc_en, locked, loop_closed, fine_rail, lock_lost, no_pair};

    akeclk_core #(.WAKE_REFS(WAKE_REFS), .DITHER_BITS(DITHER_BITS)) core (
        .ref_clk, .rst_n, .tdc_q, .div_r, .div_f, .start, .standby, .measure(1'b0), .keep_period(1'b0),
        .n_int(5'(N_INT)), .frac(24'(FRAC)), .dither_en(1'(DITHER_EN)), .coarse_preset(7'(COARSE_PRESET)),
        .integral_preset(13'(INTEGRAL_PRESET)), .period_preset(11'(PERIOD_PRESET)), .restart_lag(6'(RESTART_LAG)),
        .sample_offset(6'(SAMPLE_OFFSET)),
        .kp_track_mantissa(3'(KP_TRACK_MANTISSA)), .kp_track_shift(4'(KP_TRACK_SHIFT)),
        .ki_track_mantissa(3'(KI_TRACK_MANTISSA)), .ki_track_shift(4'(KI_TRACK_SHIFT)),
        .kp_acquire_mantissa(3'(KP_ACQUIRE_MANTISSA)), .kp_acquire_shift(4'(KP_ACQUIRE_SHIFT)),
        .ki_acquire_mantissa(3'(KI_ACQUIRE_MANTISSA)), .ki_acquire_shift(4'(KI_ACQUIRE_SHIFT)),
        .fine_gain(12'(FINE_GAIN)), .gt_code(5'(GT_CODE)), .cancel_en(1'(CANCEL_EN)),
        .coarse, .fine, .p, .div_rst_n, .dco_en, .tdc_en, .locked, .loop_closed, .lock_lost, .fine_rail,
        .no_pair, .word_error(), .count_slip(), .count_miss(), .fine_code(), .theta(), .word_valid(),
        .word_miss(), .word_slip(), .error_full(), .word_step(), .rise_tap(), .fall_tap(), .word_ok(), .period()
    );

endmodule
