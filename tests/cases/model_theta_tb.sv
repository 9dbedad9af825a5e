// The logic around behavioural DCO, TDC, divider and sampler, with the loop bench's reset, start, REF phase
// step and reference log, for comparing the model's theta with the logic's.
`timescale 1fs/1fs
module model_theta_tb;

    parameter real FCW = 20.625;
    parameter real START_ERROR = 1.0e-3;
    parameter real TDC_STEP_FS = 6_000;
    parameter real TDC_OFFSET_FS = 20_000;
    parameter real SKEW_FS = 30_000;
    parameter int  RESTART_LAG = 16;
    parameter int  REFS = 40;
    parameter int  STEP_REF = 4;
    parameter real STEP_FS = 60_000;
    parameter int  KP_TRACK_M = 7, KP_TRACK_S = 4, KI_TRACK_M = 7, KI_TRACK_S = 9;
    parameter int  KP_ACQ_M = 7, KP_ACQ_S = 3, KI_ACQ_M = 7, KI_ACQ_S = 6;
    parameter int  FINE_GAIN = 800;
    parameter int  INTEGRAL = 2048;
    parameter int  CANCEL = 1;

    localparam real REF_PERIOD_FS = 4_000_000;
    localparam real FIRST_REF_FS = 2_000_000;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic [71:0] tdc_q = '0;
    logic [4:0]  div_r, div_f;
    logic        start = 1'b0;

    logic [6:0]  coarse;
    logic [63:0] fine;
    logic [3:0]  p;
    logic        div_rst_n, dco_en, tdc_en, locked, loop_closed, lock_lost, fine_rail, no_pair;
    logic        word_error, count_slip, count_miss;
    logic [6:0]  fine_code;
    logic signed [13:0] theta;
    logic        dco, div_out;

    akeclk_core #(.WAKE_REFS(1), .DITHER_BITS(14)) dut (
        .ref_clk, .rst_n, .tdc_q, .div_r, .div_f, .start, .standby(1'b0),
        .n_int(5'(int'($floor(FCW)))), .frac(24'(longint'((FCW - $floor(FCW)) * 16777216.0))),
        .dither_en(1'b0), .coarse_preset(7'd64), .integral_preset(13'(INTEGRAL)),
        .period_preset(11'(int'(16.0 * 1.0e15 / (FCW * 250e6 * (1.0 + START_ERROR)) / TDC_STEP_FS + 0.5))),
        .restart_lag(6'(RESTART_LAG)),
        .sample_offset(6'(int'((TDC_OFFSET_FS + SKEW_FS) / TDC_STEP_FS + 0.5))),
        .kp_track_mantissa(3'(KP_TRACK_M)), .kp_track_shift(4'(KP_TRACK_S)),
        .ki_track_mantissa(3'(KI_TRACK_M)), .ki_track_shift(4'(KI_TRACK_S)),
        .kp_acquire_mantissa(3'(KP_ACQ_M)), .kp_acquire_shift(4'(KP_ACQ_S)),
        .ki_acquire_mantissa(3'(KI_ACQ_M)), .ki_acquire_shift(4'(KI_ACQ_S)),
        .fine_gain(12'(FINE_GAIN)), .gt_code(5'd16), .cancel_en(1'(CANCEL)),
        .coarse, .fine, .p, .div_rst_n, .dco_en, .tdc_en, .locked, .loop_closed, .lock_lost, .fine_rail,
        .no_pair, .word_error, .count_slip, .count_miss, .fine_code, .theta
    );

    model_dco #(.CENTRE_HZ(FCW * 250e6 * (1.0 + START_ERROR)), .FINE_HZ(2.5e6), .COARSE_HZ(60e6)) oscillator (
        .en(dco_en), .coarse, .fine, .out(dco)
    );
    model_divider #(.SKEW_FS(SKEW_FS), .LATE_FS(8_000)) divider (
        .ref_clk, .dco, .rst_n(div_rst_n), .p, .div_r, .div_f, .out(div_out)
    );

    // REF edges from STEP_REF on come STEP_FS late
    initial begin
        for (int k = 0; k < REFS + 2; k++) begin
            #(FIRST_REF_FS + k * REF_PERIOD_FS + (k >= STEP_REF ? STEP_FS : 0.0) - $realtime);
            ref_clk = 1'b1;
            #(REF_PERIOD_FS / 2);
            ref_clk = 1'b0;
        end
    end

    `include "model_tdc.svh"

    // Reset and start as the loop bench drives them; rst_n is set in here so that the logic sees its edge
    initial begin
        rst_n = 1'b0;
        #1_000_000 rst_n = 1'b1;
        #4_000_000 start = 1'b1;
    end

    // One line a reference, 300 ps after REF rises, as the loop bench logs it
    int ref_count = 0;
    always @(posedge ref_clk) begin
        #300_000;
        $display("ref %0d %0d %0d %0d %0d slip=%0d miss=%0d", ref_count, theta, fine_code, locked, loop_closed,
                 count_slip, count_miss);
        ref_count++;
        if (ref_count == REFS) $finish;
    end

endmodule
