// akeclk loop logic, clocked by REF.
// The TDC and sampler words are captured on the REF falling edge (the TDC word after its edge search, which
// uses the word's stable window), and the decode, the cancellation and the loop filter form one path of a
// whole reference to the codes, written on the next falling edge: 1.5 references after the REF edge that the
// word measured. p is written on every REF falling edge, so y[n] first shows in the word read at REF n + 2.
// Only the sequencer runs on the rising edge, so the divider is released just after a REF edge and its first
// boundary lands near the next one. measure and keep_period default to low, and the core then runs exactly
// as it did before the calibration was added, so benches that leave them open keep their behaviour.
module akeclk_core #(
    parameter int WAKE_REFS = 1,
    parameter int DITHER_BITS = 14
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [71:0] tdc_q,
    input  logic [4:0]  div_r,
    input  logic [4:0]  div_f,

    input  logic        start,
    input  logic        standby,
    input  logic        measure = 1'b0,
    input  logic        keep_period = 1'b0,
    input  logic        free_period = 1'b0,
    input  logic        restart_period = 1'b0,
    input  logic [4:0]  n_int,
    input  logic [23:0] frac,
    input  logic        dither_en,
    input  logic [6:0]  coarse_preset,
    input  logic [12:0] integral_preset,
    input  logic [10:0] period_preset,
    input  logic [5:0]  restart_lag,
    input  logic signed [5:0] sample_offset,
    input  logic [2:0]  kp_track_mantissa,
    input  logic [3:0]  kp_track_shift,
    input  logic [2:0]  ki_track_mantissa,
    input  logic [3:0]  ki_track_shift,
    input  logic [2:0]  kp_acquire_mantissa,
    input  logic [3:0]  kp_acquire_shift,
    input  logic [2:0]  ki_acquire_mantissa,
    input  logic [3:0]  ki_acquire_shift,
    input  logic [11:0] fine_gain,
    input  logic [4:0]  gt_code,
    input  logic        cancel_en,

    output logic [6:0]  coarse,
    output logic [63:0] fine,
    output logic [3:0]  p,
    output logic        div_rst_n,
    output logic        dco_en,
    output logic        tdc_en,
    output logic        locked,
    output logic        loop_closed,
    output logic        lock_lost,
    output logic        fine_rail,
    output logic        no_pair,
    output logic        word_error,
    output logic        count_slip,
    output logic        count_miss,
    output logic [6:0]  fine_code,
    output logic signed [13:0] theta,
    output logic        word_valid,
    output logic        word_miss,
    output logic        word_slip,
    output logic signed [17:0] error_full,
    output logic signed [14:0] word_step,
    output logic [6:0]  rise_tap,
    output logic [6:0]  fall_tap,
    output logic        word_ok,
    output logic [10:0] period,
    output logic        period_fresh
);

    // Sampled divider words; the TDC word is captured inside tdc_decode after its edge search
    logic [4:0] r_word, f_word;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            r_word <= '0;
            f_word <= '0;
        end else begin
            r_word <= div_r;
            f_word <= div_f;
        end
    end

    // Sequencing. The divider's reset also restarts it in closed loop (restarting, below).
    logic [2:0] state;
    logic       sequenced_div_rst_n, restarting;
    logic       idle, load_presets, closed, average, acquire, update;
    sequencer #(.WAKE_REFS(WAKE_REFS)) control (
        .ref_clk, .rst_n, .start, .standby, .measure, .state, .dco_en, .tdc_en, .div_rst_n(sequenced_div_rst_n),
        .idle, .load_presets, .closed, .average
    );
    assign loop_closed = closed;

    // Modulator
    logic signed [2:0] y;
    logic [3:0]        p_prev, p_prev2;
    mash #(.DITHER_BITS(DITHER_BITS)) modulator (
        .ref_clk, .rst_n, .clear(!div_rst_n), .run(div_rst_n), .n_int, .frac, .dither_en,
        .y, .p, .p_prev, .p_prev2
    );

    // TDC word and period. With free_period the estimate follows the free-running DCO while idle instead of
    // taking the preset, so a start finds it measured. restart_period drops the samples so far, and
    // period_fresh then rises with the first estimate after it, made from four samples.
    logic [6:0]  frac64;
    logic [13:0] recip;
    tdc_decode tdc (
        .ref_clk, .rst_n, .q(tdc_q), .average(average || (idle && free_period)),
        .load_period(idle && !keep_period && !free_period), .restart(restart_period), .period_preset,
        .rise_tap, .fall_tap, .word_ok, .frac64, .period, .recip, .pair_seen(), .no_pair, .fresh(period_fresh)
    );

    // Phase word
    logic signed [14:0] p_step;
    logic signed [13:0] theta_whole;
    logic [6:0]         theta_frac;
    logic               word_used, slip, miss, bad_word;
    phase_decode decode (
        .ref_clk, .rst_n, .divider_running(div_rst_n), .track_drift(measure), .frac, .restart_lag, .sample_offset, .word_ok,
        .rise_tap, .frac64, .period, .div_r(r_word), .div_f(f_word), .p_before(p_prev2), .p_step,
        .theta_whole, .theta_frac, .word_used, .theta, .slip, .miss, .bad_word
    );

    // Cancellation
    logic signed [17:0] correction;
    noise_filter cancel (
        .ref_clk, .rst_n, .clear(!div_rst_n), .step(div_rst_n), .y, .frac, .gt_code, .cancel_en, .theta,
        .correction, .error_full, .p_step
    );

    // Loop filter and codes
    logic signed [24:0] integral;
    assign update = word_used && closed;
    loop_filter filter (
        .ref_clk, .rst_n, .phase_whole(theta_whole), .phase_frac(theta_frac), .correction, .closed, .update,
        .load(load_presets), .integral_preset,
        .kp_track_mantissa, .kp_track_shift, .ki_track_mantissa, .ki_track_shift,
        .kp_acquire_mantissa, .kp_acquire_shift, .ki_acquire_mantissa, .ki_acquire_shift, .fine_gain,
        .fine_code, .fine, .rail(fine_rail), .acquire, .integral
    );

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)            coarse <= 7'd64;
        else if (load_presets) coarse <= coarse_preset;
    end

    // Lock, on the word registered at the last falling edge. A word that the decode could not place while the
    // loop was closed counts against lock, and one that moved its count of whole periods drops it.
    logic updated, closed_before;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            updated       <= 1'b0;
            closed_before <= 1'b0;
        end else begin
            updated       <= update;
            closed_before <= closed;
        end
    end
    lock_detect lock (
        .ref_clk, .rst_n, .clear(!closed), .valid(updated), .missed(miss && closed_before),
        .slipped(slip && closed_before), .error_full, .recip, .locked, .lock_lost
    );

    // Divider restart in closed loop after RESTART_SLIPS slips of the decode's count with no lock between
    // them. After several REF pulses lost the boundary can sit beyond the offsets that the divider ROM lists,
    // where the decode places no word whichever cycle it counts; a restart brings it back near REF. The
    // divider is held for one reference and released on a REF rising edge, as the sequencer releases it, and
    // the modulator, P and the decode restart with it while the loop holds its integral.
    localparam int RESTART_SLIPS = 3;
    logic [1:0] slips;
    logic       restart_divider;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            slips           <= '0;
            restart_divider <= 1'b0;
        end else begin
            restart_divider <= 1'b0;
            if (!closed || locked || !div_rst_n) begin
                slips <= '0;
            end else if (slip) begin
                slips           <= (slips == 2'(RESTART_SLIPS - 1)) ? 2'd0 : slips + 2'd1;
                restart_divider <= slips == 2'(RESTART_SLIPS - 1);
            end
        end
    end
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) restarting <= 1'b0;
        else        restarting <= restart_divider;
    end
    assign div_rst_n = sequenced_div_rst_n && !restarting;

    // Word strobe and its step of P for the calibration, on the word registered at the last falling edge
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            word_valid <= 1'b0;
            word_step  <= '0;
        end else begin
            word_valid <= word_used;
            word_step  <= p_step;
        end
    end
    assign word_miss = miss;
    assign word_slip = slip;

    // Sticky status, cleared while idle
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            word_error <= 1'b0;
            count_slip <= 1'b0;
            count_miss <= 1'b0;
        end else if (idle) begin
            word_error <= 1'b0;
            count_slip <= 1'b0;
            count_miss <= 1'b0;
        end else if (closed && div_rst_n) begin
            word_error <= word_error || bad_word;
            count_slip <= count_slip || slip;
            count_miss <= count_miss || miss;
        end
    end

endmodule
