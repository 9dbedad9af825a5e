// Whole-period decode and the normalised phase word.
// We take div_r when the TDC places the DCO's rising edges at least a quarter period from the sampler's
// decision time (sample_offset taps after the TDC's tap 0), div_f otherwise, and look the sampled
// (c1, c2, count) up in the divider-model ROM, which lists the offsets from the boundary that show it
// (2 or 4 edges apart). The offset nearest the prediction (the last phase plus the step of P and the DCO's
// own drift over the last reference) is kept, so the count moves by at most one from the prediction; in
// closed loop a move right after a placed word is doubted and coasts. After a divider restart the first word
// that can be placed at all sets the whole-period base from its nearest offset, so the loop never slews
// through the periods a restart leaves and the restart lag only picks between candidates; that word is not
// passed on. Two words in a row that show no offset near the prediction place a new base. When the divider's
// count stops following the references (a REF pulse lost or added, or a slip in the divider), few words can be
// placed; after a few that can't, the decode takes up the sampled count, places a new base and checks the words
// after it. The phase goes out as a whole part and the TDC fraction, to be subtracted downstream.
module phase_decode (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               divider_running,
    input  logic               track_drift,
    input  logic [23:0]        frac,
    input  logic [5:0]         restart_lag,
    input  logic signed [5:0]  sample_offset,
    input  logic               word_ok,
    input  logic [6:0]         rise_tap,
    input  logic [6:0]         frac64,
    input  logic [10:0]        period,
    input  logic [4:0]         div_r,
    input  logic [4:0]         div_f,
    input  logic [3:0]         p_before,
    input  logic signed [14:0] p_step,
    output logic signed [13:0] theta_whole,
    output logic [6:0]         theta_frac,
    output logic               word_used,
    output logic signed [13:0] theta,
    output logic               slip,
    output logic               miss,
    output logic               bad_word
);

    // Cycle count expected at this reference: 0 for the word read at the release edge, 1 for the next.
    // The release is retimed to the falling edge so that the rising-edge sequencer stays off the
    // decode-to-code path.
    logic [2:0] cycle_index, cycle_before, taken_index;
    logic       running, take_up, realign, reread_old;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            running     <= 1'b0;
            cycle_index <= '0;
        end else begin
            running <= divider_running;
            if (!running)     cycle_index <= '0;
            else if (take_up) cycle_index <= taken_index;
            else if (realign) cycle_index <= reread_old ? next_cycle(next_cycle(cycle_index)) : cycle_index;
            else              cycle_index <= next_cycle(cycle_index);
        end
    end
    assign cycle_before = (cycle_index == 3'd0) ? 3'd5 : cycle_index - 3'd1;

    function automatic logic [2:0] next_cycle(input logic [2:0] index);
        return (index == 3'd5) ? 3'd0 : index + 3'd1;
    endfunction

    // Thresholds from the period and the sampler offset, registered so that no divide, multiply or offset
    // add sits after the TDC word: quarter periods for the rising edge seen from the sampler (s = rise +
    // offset taps, compared here as rise against k P/4 - offset), sixteenths for a coarse fraction.
    logic signed [9:0] ahead [7];
    logic signed [9:0] behind [4];
    logic [6:0]        sixteenth [8];
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 7; k++) ahead[k] <= 10'(8 * (k + 1));
            for (int k = 0; k < 4; k++) behind[k] <= -10'(8 * k);
            for (int k = 0; k < 8; k++) sixteenth[k] <= 7'(2 * k + 1);
        end else begin
            for (int k = 0; k < 7; k++) ahead[k] <= $signed(10'(quarters(k + 1, period))) - 10'(sample_offset);
            for (int k = 0; k < 4; k++) behind[k] <= -$signed(10'(quarters(k, period))) - 10'(sample_offset);
            for (int k = 0; k < 8; k++) sixteenth[k] <= 7'((14'(2 * k + 1) * 14'(period) + 14'd128) >> 8);
        end
    end

    // k quarter periods in taps, rounded
    function automatic logic [8:0] quarters(input int k, input logic [10:0] span);
        return 9'((14'(k) * 14'(span) + 14'd32) >> 6);
    endfunction

    // Quarter of the period after the sampler's last rising edge, and whether that edge is a period on
    // from the TDC's (wrap = 1: a rising edge lies between tap 0 and the sampler) or back (wrap = -1)
    logic signed [9:0] rise;
    logic signed [1:0] wrap;
    logic [1:0]        quarter;
    assign rise = $signed({3'b000, rise_tap});
    always_comb begin
        if (rise < behind[0]) begin
            wrap    = -2'sd1;
            quarter = (rise < behind[2]) ? ((rise < behind[3]) ? 2'd0 : 2'd1)
                                         : ((rise < behind[1]) ? 2'd2 : 2'd3);
        end else if (rise >= ahead[3]) begin
            wrap    = 2'sd1;
            quarter = (rise < ahead[5]) ? ((rise < ahead[4]) ? 2'd0 : 2'd1)
                                        : ((rise < ahead[6]) ? 2'd2 : 2'd3);
        end else begin
            wrap    = 2'sd0;
            quarter = (rise < ahead[1]) ? ((rise < ahead[0]) ? 2'd0 : 2'd1)
                                        : ((rise < ahead[2]) ? 2'd2 : 2'd3);
        end
    end

    // Rising edge within a quarter period of the sampler: use div_f, and count from the DCO level there
    logic used_fall, high_at_sample;
    assign used_fall      = (quarter == 2'd0) || (quarter == 2'd3);
    assign high_at_sample = quarter == 2'd0;

    logic [4:0]        word;
    logic signed [3:0] lag;
    assign word = used_fall ? div_f : div_r;
    assign lag  = ((used_fall && high_at_sample) ? 4'sd1 : 4'sd2) + 4'(wrap);

    // Offsets that show the sampled state
    logic        new_count, old_count;
    logic [12:0] table_offsets, offsets;
    assign new_count = word[4:2] == count_value(cycle_index);
    assign old_count = word[4:2] == count_value(cycle_before);
    div_table rom (.p_before(p_before), .old(old_count), .c2(word[1]), .c1(word[0]), .offsets(table_offsets));
    assign offsets = (new_count || old_count) ? table_offsets : '0;

    // Johnson count of cycle m mod 6, as the divider steps it
    function automatic logic [2:0] count_value(input logic [2:0] index);
        case (index)
            3'd0:    return 3'b000;
            3'd1:    return 3'b001;
            3'd2:    return 3'b011;
            3'd3:    return 3'b111;
            3'd4:    return 3'b110;
            default: return 3'b100;
        endcase
    endfunction

    // Count shown by the word, as a cycle index
    logic [2:0] shown_index;
    logic       shown_valid;
    always_comb begin
        shown_valid = 1'b1;
        case (word[4:2])
            3'b000:  shown_index = 3'd0;
            3'b001:  shown_index = 3'd1;
            3'b011:  shown_index = 3'd2;
            3'b111:  shown_index = 3'd3;
            3'b110:  shown_index = 3'd4;
            3'b100:  shown_index = 3'd5;
            default: begin
                shown_index = 3'd0;
                shown_valid = 1'b0;
            end
        endcase
    end

    // Words since the restart: the one read at the release edge shows the held divider and is skipped
    logic seen_first, based, decode;
    assign decode = running && (seen_first || cycle_index == 3'd1);

    // Prediction in 1/64 period: the last phase plus the step of P and the drift, or the restart estimate.
    // The band search and gain readings run the DCO open loop up to half a period a reference off, which
    // the step of P alone leaves out, so while track_drift is high the drift (the last placed increment
    // less its step of P) is carried in the anchor, registered with the phase. In closed loop it stays 0.
    // Cycle 0 divides by N_int from about the restart lag after REF, so the first word reads about
    // 1.5 - alpha + lag periods, to within half a period plus the lag's own error.
    logic signed [13:0] theta_abs, anchor, base;
    logic signed [13:0] predicted, first_guess, step_rounded;
    logic signed [13:0] increment;
    logic signed [5:0]  drift, drift_next;
    logic               placed_before;
    assign step_rounded = 14'((p_step + 15'sd32) >>> 6);
    assign first_guess  = 14'sd96 - 14'(({1'b0, frac} + 25'd131072) >> 18) + 14'(restart_lag);
    assign predicted    = seen_first ? anchor + step_rounded : first_guess;

    // Coarse fraction in eighths of a period, from the sixteenth thresholds
    logic [3:0] eighths;
    always_comb begin
        eighths = '0;
        for (int k = 0; k < 8; k++) eighths = eighths + 4'(rise_tap >= sixteenth[k]);
    end

    // Offset the prediction points at, in eighths, to the nearest edge. The coarse fraction costs an
    // eighth of the one-edge tolerance, which the 2-edge spacing of the candidates leaves room for.
    logic signed [10:0] aim;
    logic signed [7:0]  centre;
    logic signed [3:0]  remainder;
    assign aim       = 11'(lag) * 11'sd8 - 11'(eighths) - 11'((predicted + 14'sd4) >>> 3);
    assign centre    = 8'((aim + 11'sd4) >>> 3);
    assign remainder = 4'(aim - 11'(centre) * 11'sd8);

    logic has_centre, has_below, has_above;
    assign has_centre = shows(offsets, centre);
    assign has_below  = shows(offsets, centre - 8'sd1);
    assign has_above  = shows(offsets, centre + 8'sd1);

    function automatic logic shows(input logic [12:0] set, input logic signed [7:0] offset);
        logic [7:0] index;
        index = offset + 8'sd6;
        if (offset < -8'sd6 || offset > 8'sd6) return 1'b0;
        return set[index[3:0]];
    endfunction

    // Nearest offset shown anywhere in the window, for a base. On a tie the remainder picks the side, as
    // for a move.
    logic signed [7:0] nearest;
    logic              any_offset;
    logic [8:0]        best_distance, distance;
    always_comb begin
        nearest       = centre;
        any_offset    = 1'b0;
        best_distance = '1;
        for (int k = -6; k <= 6; k++) begin
            distance = (9'(k) >= 9'(centre)) ? 9'(k) - 9'(centre) : 9'(centre) - 9'(k);
            if (offsets[k + 6] && (distance < best_distance || (distance == best_distance && remainder >= 0))) begin
                nearest       = 8'(k);
                best_distance = distance;
                any_offset    = 1'b1;
            end
        end
    end

    // Realignment of the count. A REF pulse lost or added, or a slip in the divider, leaves the decode's cycle
    // off the divider's. Its words then can't be placed, or are placed one side of the boundary wrong and
    // coast every other reference, since the offsets of the wrong side don't follow the prediction. strays
    // counts the good TDC words that couldn't be placed since the last two placed in a row, and the next such
    // word after STRAY_WORDS of them realigns the count:
    //   - a count that shows neither cycle is taken up, one or two cycles on as the new count and three or
    //     four on as the old one, which is right for a single pulse lost or added (take_up)
    //   - a count that shows one of them is read on the other side of the boundary (slid)
    // The next word that can be placed sets a new base, and the CHECK_WORDS words after it must be placed
    // where predicted. The first that isn't reads the count on the other side again (recount). Each of these
    // raises slip. The readings keep the count as it is, because the calibration reads its slips.
    localparam int STRAY_WORDS = 3;
    localparam int CHECK_WORDS = 3;
    logic [1:0] strays, checks;
    logic       count_ahead, stray, slid, recount, read_old, check_next;
    assign stray       = decode && !track_drift && strays == 2'(STRAY_WORDS);
    assign count_ahead = shown_index == next_cycle(cycle_index) || shown_index == next_cycle(next_cycle(cycle_index));
    assign take_up     = stray && shown_valid && !new_count && !old_count;
    assign taken_index = count_ahead ? next_cycle(shown_index) : next_cycle(next_cycle(shown_index));

    // A new base: none yet since the restart, or the last word and this one both far from the prediction
    logic far, far_before, rebase, basing;
    assign far    = decode && word_ok && any_offset && !has_centre && !has_below && !has_above;
    assign rebase = based && far && far_before;
    assign basing = !based || rebase;

    // The choice while tracking: the predicted offset, or one edge either side of it
    logic signed [7:0] tracked;
    logic              tracked_found, tracked_moved;
    always_comb begin
        tracked_found = 1'b1;
        tracked_moved = 1'b0;
        if (has_centre) begin
            tracked = centre;
        end else if (has_below && (!has_above || remainder < 0)) begin
            tracked       = centre - 8'sd1;
            tracked_moved = 1'b1;
        end else if (has_above) begin
            tracked       = centre + 8'sd1;
            tracked_moved = 1'b1;
        end else begin
            tracked       = centre;
            tracked_found = 1'b0;
        end
    end

    logic signed [7:0] chosen;
    logic              found, moved;
    assign chosen = basing ? nearest : tracked;
    assign found  = basing ? any_offset : tracked_found;
    assign moved  = basing ? (nearest != centre) : tracked_moved;

    // Phase = whole - frac: the whole periods from the last rising edge to the boundary, less the base.
    // It coasts on the prediction when the word can't be placed.
    // The word that sets the base is not passed on, which keeps the rounding off the path to the codes.
    // In closed loop a placed word predicts the next to a small part of a period, so a word that needs a
    // move right after a placed one is doubted: it coasts like a word that can't be placed, and the next
    // word, predicted from the coasted phase, may move. A real jump of more than half a period costs one
    // reference; a sampled word one edge stale (seen once at tt in the settling run) costs nothing.
    logic signed [13:0] whole_periods, measured, rounded;
    logic               placed, doubted;
    assign whole_periods = (14'(lag) - 14'(chosen)) * 14'sd64;
    assign measured      = whole_periods - 14'(frac64);
    assign rounded       = (measured + 14'sd32) & ~14'sd63;
    assign doubted       = moved && placed_before && !track_drift && !basing;
    assign placed        = decode && word_ok && found && !doubted;

    assign slid       = stray && word_ok && !placed && (new_count || old_count);
    assign recount    = decode && checks != 2'd0 && word_ok && !(tracked_found && !tracked_moved);
    assign realign    = take_up || slid || recount;
    assign reread_old = recount ? !read_old : new_count;

    // The same on the tracking choice alone. A word that sets a base is never passed on, so whenever
    // word_used is high these equal the above, and the base search stays off the path to the codes.
    logic signed [13:0] tracked_whole;
    logic               tracked_placed;
    assign tracked_whole  = (14'(lag) - 14'(tracked)) * 14'sd64;
    assign tracked_placed = decode && word_ok && tracked_found && !(tracked_moved && placed_before && !track_drift);
    assign word_used      = tracked_placed && !basing;

    // Drift from two placed words in a row, held through a word that can't be placed, limited to 3/8 period
    assign increment = measured - theta_abs - step_rounded;
    always_comb begin
        drift_next = drift;
        if (!track_drift) begin
            drift_next = '0;
        end else if (placed && placed_before && seen_first) begin
            if (increment > 14'sd24)       drift_next = 6'sd24;
            else if (increment < -14'sd24) drift_next = -6'sd24;
            else                           drift_next = 6'(increment);
        end else if (!seen_first) begin
            drift_next = '0;
        end
    end

    always_comb begin
        if (!tracked_placed) begin
            theta_whole = predicted - base;
            theta_frac  = '0;
        end else begin
            theta_whole = tracked_whole - base;
            theta_frac  = frac64;
        end
    end

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            seen_first <= 1'b0;
            based      <= 1'b0;
            far_before <= 1'b0;
            strays     <= '0;
            checks     <= '0;
            check_next <= 1'b0;
            read_old   <= 1'b0;
            theta_abs  <= '0;
            anchor     <= '0;
            drift      <= '0;
            placed_before <= 1'b0;
            base       <= '0;
            theta      <= '0;
            slip       <= 1'b0;
            miss       <= 1'b0;
            bad_word   <= 1'b0;
        end else if (!decode) begin
            seen_first <= running && seen_first;
            based      <= running && based;
            far_before <= 1'b0;
            strays     <= '0;
            checks     <= '0;
            check_next <= 1'b0;
            read_old   <= 1'b0;
            drift      <= '0;
            placed_before <= 1'b0;
            slip       <= 1'b0;
            miss       <= 1'b0;
            bad_word   <= 1'b0;
        end else begin
            seen_first <= 1'b1;
            far_before <= far && !placed;
            theta      <= basing ? measured - rounded : theta_whole - 14'(theta_frac);
            slip       <= placed && (rebase || (moved && based));
            miss       <= !placed;
            bad_word   <= !word_ok;
            theta_abs  <= placed ? measured : predicted;
            anchor     <= (placed ? measured : predicted) + 14'(drift_next);
            drift      <= drift_next;
            placed_before <= placed;
            if (placed && placed_before) strays <= '0;
            else if (word_ok && !placed && strays != 2'(STRAY_WORDS)) strays <= strays + 2'd1;
            if (realign) begin
                based      <= 1'b0;
                slip       <= 1'b1;
                strays     <= '0;
                checks     <= '0;
                check_next <= 1'b1;
                read_old   <= take_up ? !count_ahead : reread_old;
            end else if (placed && basing) begin
                based      <= 1'b1;
                base       <= rounded;
                checks     <= check_next ? 2'(CHECK_WORDS) : 2'd0;
                check_next <= 1'b0;
            end else if (checks != 2'd0) begin
                checks <= checks - 2'd1;
            end
        end
    end

endmodule
