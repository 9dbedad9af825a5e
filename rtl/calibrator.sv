// Band search and fine-gain calibration on the open loop.
// Each reading sets the codes with the divider held, releases it with the modulator at the target word, and
// takes the slope of the fully cancelled phase over SPANS words along with the divider's cycle count over
// WINDOW_REFS references. The decoder only tracks a phase within about a period of its prediction, so the
// slope counts only when it is under 0.6 period a reference and the count agrees with it, and a count that
// disagrees gives the sign alone. The coarse code is searched bit by bit at mid fine, the nearer of the
// last code and the next is kept. Two readings GAIN_SPAN fine codes apart, centred where the kept band's
// mid-fine reading puts the target, give the fine-gain word round(8 / gain).
// Between the search and those readings the DCO runs free at the searched band for FIND_REFS references, so
// that the sampler offset and the period estimate are measured near the target before words must be placed.
// A last reading at the calibrated codes leaves the period estimate measured there for the loop to close on.
module calibrator #(
    parameter int HOLD_REFS = 2,
    parameter int GRAY_START = 2,
    parameter int WINDOW_REFS = 64,
    parameter int FIRST_WORD_REFS = 8,
    parameter int SPANS = 8,
    parameter int TREND_SPANS = 4,
    // 0.6 period a reference over eight words, in 1/1024 period
    parameter int NEAR_LIMIT = 4915,
    // Cycles a near slope can move the count over the window, in its own direction: 2.1 at 0.6 period a
    // reference and N = 18, plus one for where the count starts. A slope aliased by two periods a reference
    // moves it by at least 3.6 cycles at N = 27, or against the slope's sign.
    parameter int COUNT_NEAR = 3,
    // Free run at the searched band for the sampler offset, and the wrong level predictions it may leave in
    // the finder's last check window (a quarter: a sampler that tells nothing gets half wrong)
    parameter int FIND_REFS = 96,
    parameter int WRONG_LIMIT = 16,
    // Gain readings. Their centre moves a fine code for each 1/32 period a reference that the mid-fine
    // reading drifts, more than the largest fine step at any corner, so it stops short of the target and
    // neither reading lands more than about 0.3 period a reference from it.
    parameter int GAIN_SPAN = 16,
    parameter int GAIN_CENTRE_SHIFT = 8,
    parameter int GAIN_CENTRE_LIMIT = 20
) (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               abort,
    input  logic               word_valid,
    input  logic               word_slip,
    input  logic signed [17:0] error_full,
    input  logic [2:0]         gray,
    input  logic [6:0]         offset_checked,
    input  logic [6:0]         offset_wrong,
    output logic               measure,
    output logic [6:0]         coarse,
    output logic [6:0]         fine,
    output logic               busy,
    output logic               done,
    output logic               failed,
    output logic [2:0]         fail_cause,
    output logic               finding,
    output logic               find_clear,
    output logic [6:0]         result_coarse,
    output logic [12:0]        result_integral,
    output logic [11:0]        result_fine_gain
);

    localparam logic [2:0] OUTSIDE_RANGE = 3'd1;
    localparam logic [2:0] NO_TUNING     = 3'd2;
    localparam logic [2:0] NO_DECODE     = 3'd4;

    // Reading

    localparam logic [1:0] R_IDLE = 2'd0;
    localparam logic [1:0] R_HOLD = 2'd1;
    localparam logic [1:0] R_RUN  = 2'd2;

    localparam logic [1:0] P_WAIT   = 2'd0;
    localparam logic [1:0] P_TRACK  = 2'd1;
    localparam logic [1:0] P_DONE   = 2'd2;
    localparam logic [1:0] P_BROKEN = 2'd3;

    logic [1:0]         r_state, p_state;
    logic [7:0]         r_count;
    logic [3:0]         spans;
    logic [2:0]         gray_prev;
    logic signed [7:0]  slip;
    logic signed [17:0] e_first, e_trend, e_last;
    logic               v_trend, v_last;
    logic               read_go, read_free, free, read_done, read_near, read_fast, read_broken;
    logic signed [18:0] read_delta;

    // Johnson count of divider cycles to its index
    function automatic logic [2:0] cycle_index(input logic [2:0] value);
        case (value)
            3'b000:  return 3'd0;
            3'b001:  return 3'd1;
            3'b011:  return 3'd2;
            3'b111:  return 3'd3;
            3'b110:  return 3'd4;
            3'b100:  return 3'd5;
            default: return 3'd0;
        endcase
    endfunction

    logic [2:0]        index_now;
    logic [2:0]        increment;
    logic signed [7:0] slip_next;
    assign index_now = cycle_index(gray);
    assign increment = (index_now >= gray_prev) ? index_now - gray_prev : index_now + 3'd6 - gray_prev;
    assign slip_next = slip + 8'(increment) - 8'sd1;

    logic signed [18:0] slope_last, slope_trend;
    logic [18:0]        slope_magnitude;
    assign slope_last      = 19'(e_last) - 19'(e_first);
    assign slope_trend     = 19'(e_trend) - 19'(e_first);
    assign slope_magnitude = slope_last[18] ? 19'(-slope_last) : 19'(slope_last);

    // A count two cycles out ends the reading unless it follows a near slope. Until the slope is in, no DCO
    // under the near limit can slip that far, so the early end of a far reading stays as early as it was.
    logic window_end, slope_near, count_follows, slipped;
    assign slope_near    = v_last && slope_magnitude < 19'(NEAR_LIMIT);
    assign count_follows = slope_near && (slip_next > 0) == (slope_last < 0)
                           && slip_next <= 8'(COUNT_NEAR) && slip_next >= -8'(COUNT_NEAR);
    assign slipped       = (r_count > 8'(GRAY_START)) && (slip_next >= 8'sd2 || slip_next <= -8'sd2)
                           && !count_follows;
    assign window_end    = r_count == 8'(GRAY_START + WINDOW_REFS);

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            r_state    <= R_IDLE;
            p_state    <= P_WAIT;
            r_count    <= '0;
            spans      <= '0;
            gray_prev  <= '0;
            slip       <= '0;
            e_first    <= '0;
            e_trend    <= '0;
            e_last     <= '0;
            v_trend    <= 1'b0;
            v_last     <= 1'b0;
            read_done  <= 1'b0;
            read_near  <= 1'b0;
            read_fast  <= 1'b0;
            read_broken <= 1'b0;
            read_delta <= '0;
            free       <= 1'b0;
        end else begin
            read_done <= 1'b0;
            if (abort) begin
                r_state <= R_IDLE;
            end else case (r_state)
                R_IDLE: if (read_go) begin
                    r_state <= R_HOLD;
                    r_count <= '0;
                    free    <= read_free;
                end
                R_HOLD: begin
                    if (r_count == 8'(HOLD_REFS - 1)) begin
                        r_state <= R_RUN;
                        r_count <= '0;
                        p_state <= P_WAIT;
                        spans   <= '0;
                        slip    <= '0;
                        v_trend <= 1'b0;
                        v_last  <= 1'b0;
                    end else begin
                        r_count <= r_count + 8'd1;
                    end
                end
                R_RUN: begin
                    r_count <= r_count + 8'd1;

                    // Cycle count against the reference count
                    if (r_count == 8'(GRAY_START)) begin
                        gray_prev <= index_now;
                    end else if (r_count > 8'(GRAY_START)) begin
                        gray_prev <= index_now;
                        slip      <= slip_next;
                    end

                    // Phase over the first words
                    case (p_state)
                        P_WAIT:
                            if (word_valid) begin
                                e_first <= error_full;
                                p_state <= P_TRACK;
                            end else if (r_count >= 8'(FIRST_WORD_REFS)) begin
                                p_state <= P_BROKEN;
                            end
                        P_TRACK:
                            if (!word_valid || word_slip) begin
                                p_state <= P_BROKEN;
                            end else begin
                                spans <= spans + 4'd1;
                                if (spans == 4'(TREND_SPANS - 1)) begin
                                    e_trend <= error_full;
                                    v_trend <= 1'b1;
                                end
                                if (spans == 4'(SPANS - 1)) begin
                                    e_last  <= error_full;
                                    v_last  <= 1'b1;
                                    p_state <= P_DONE;
                                end
                            end
                        default: ;
                    endcase

                    // Verdict; a free run has none
                    if (free) begin
                        if (r_count == 8'(FIND_REFS - 1)) begin
                            r_state   <= R_IDLE;
                            read_done <= 1'b1;
                        end
                    end else if (slipped) begin
                        r_state   <= R_IDLE;
                        read_done <= 1'b1;
                        read_near <= 1'b0;
                        read_fast <= slip_next > 0;
                        read_broken <= 1'b0;
                    end else if (window_end) begin
                        r_state   <= R_IDLE;
                        read_done <= 1'b1;
                        read_delta <= slope_last;
                        // the count stayed with the target, so the phase words should have been placed
                        read_broken <= !v_last;
                        if (slope_near) begin
                            read_near <= 1'b1;
                            read_fast <= slope_last < 0;
                        end else begin
                            read_near <= 1'b0;
                            // with no trend either, the count's own drift over the window gives the sign
                            read_fast <= v_trend ? slope_trend < 0 : slip_next > 0;
                        end
                    end
                end
                default: r_state <= R_IDLE;
            endcase
        end
    end

    assign measure = r_state == R_RUN;
    assign finding = free && r_state == R_RUN;

    // Sequence

    localparam logic [3:0] S_IDLE      = 4'd0;
    localparam logic [3:0] S_BAND      = 4'd1;
    localparam logic [3:0] S_FINAL_A   = 4'd2;
    localparam logic [3:0] S_FINAL_B   = 4'd3;
    localparam logic [3:0] S_GAIN_FAST = 4'd4;
    localparam logic [3:0] S_GAIN_SLOW = 4'd5;
    localparam logic [3:0] S_DIVIDE    = 4'd6;
    localparam logic [3:0] S_PRESET    = 4'd7;
    localparam logic [3:0] S_LAUNCH    = 4'd8;
    localparam logic [3:0] S_PERIOD    = 4'd9;
    localparam logic [3:0] S_FIND      = 4'd10;

    logic [3:0]         s_state, s_next;
    logic [2:0]         bit_index;
    logic [6:0]         code, chosen;
    logic               near_a, fast_a, broken_a;
    logic signed [18:0] delta_a, delta_mid, delta_fast;
    logic [18:0]        divisor, remainder;
    logic [22:0]        dividend;
    logic [12:0]        quotient;
    logic [4:0]         step;

    logic [6:0] trial;
    assign trial = code | (7'd64 >> bit_index);

    function automatic logic [18:0] magnitude(input logic signed [18:0] value);
        return value[18] ? 19'(-value) : 19'(value);
    endfunction

    // Fine code of the fast gain reading from the kept band's mid-fine slope
    function automatic logic [6:0] gain_fine_fast(input logic signed [18:0] mid);
        logic signed [19:0] centre;
        centre = (20'sd1 <<< (GAIN_CENTRE_SHIFT - 1)) - 20'(mid);
        centre = centre >>> GAIN_CENTRE_SHIFT;
        if (centre > 20'(GAIN_CENTRE_LIMIT))       centre = 20'(GAIN_CENTRE_LIMIT);
        else if (centre < -20'(GAIN_CENTRE_LIMIT)) centre = -20'(GAIN_CENTRE_LIMIT);
        return 7'(20'sd32 + centre - 20'(GAIN_SPAN / 2));
    endfunction

    logic               keep_a;
    logic signed [18:0] kept_delta;
    assign keep_a     = near_a && (!read_near || magnitude(delta_a) <= magnitude(read_delta));
    assign kept_delta = keep_a ? delta_a : read_delta;

    // Preset integral in UQ7.6 fine codes: 2048 - delta_mid * fine_gain / 1024
    logic signed [32:0] correction_product;
    logic signed [32:0] integral_wide;
    assign correction_product = 33'(delta_mid) * $signed({1'b0, quotient});
    assign integral_wide      = 33'sd2048 - ((correction_product + 33'sd512) >>> 10);

    logic [18:0] remainder_shifted;
    assign remainder_shifted = {remainder[17:0], dividend[22]};

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            s_state          <= S_IDLE;
            s_next           <= S_IDLE;
            bit_index        <= '0;
            code             <= '0;
            chosen           <= 7'd64;
            near_a           <= 1'b0;
            broken_a         <= 1'b0;
            fast_a           <= 1'b0;
            delta_a          <= '0;
            delta_mid        <= '0;
            delta_fast       <= '0;
            divisor          <= '0;
            remainder        <= '0;
            dividend         <= '0;
            quotient         <= '0;
            step             <= '0;
            coarse           <= 7'd64;
            fine             <= 7'd32;
            read_go          <= 1'b0;
            read_free        <= 1'b0;
            find_clear       <= 1'b0;
            done             <= 1'b0;
            failed           <= 1'b0;
            fail_cause       <= '0;
            result_coarse    <= 7'd64;
            result_integral  <= 13'd2048;
            result_fine_gain <= 12'd512;
        end else begin
            read_go    <= 1'b0;
            read_free  <= 1'b0;
            find_clear <= 1'b0;
            done       <= 1'b0;
            if (abort) begin
                s_state <= S_IDLE;
            end else case (s_state)
                S_IDLE: if (start) begin
                    bit_index <= '0;
                    code      <= '0;
                    failed    <= 1'b0;
                    fail_cause <= '0;
                    coarse    <= 7'd64;
                    fine      <= 7'd32;
                    read_go   <= 1'b1;
                    s_state   <= S_LAUNCH;
                    s_next    <= S_BAND;
                end

                // One cycle for the reading to leave idle
                S_LAUNCH: s_state <= s_next;

                S_BAND: if (read_done) begin
                    logic [6:0] kept;
                    kept = read_fast ? trial : code;
                    code <= kept;
                    if (bit_index == 3'd6) begin
                        coarse     <= kept;
                        s_next     <= S_FIND;
                        read_free  <= 1'b1;
                        find_clear <= 1'b1;
                    end else begin
                        coarse    <= kept | (7'd32 >> bit_index);
                        bit_index <= bit_index + 3'd1;
                        s_next    <= S_BAND;
                    end
                    read_go <= 1'b1;
                    s_state <= S_LAUNCH;
                end

                // The sampler offset and the period estimate settle at the searched band before the readings
                // that need its phase words placed
                S_FIND: if (read_done) begin
                    if (offset_checked == '0 || offset_wrong > 7'(WRONG_LIMIT)) begin
                        fail(NO_DECODE, code, 13'd2048);
                    end else begin
                        read_go <= 1'b1;
                        s_state <= S_LAUNCH;
                        s_next  <= S_FINAL_A;
                    end
                end

                S_FINAL_A: if (read_done) begin
                    broken_a <= read_broken;
                    near_a  <= read_near;
                    fast_a  <= read_fast;
                    delta_a <= read_delta;
                    chosen  <= code;
                    if (code != 7'd127) begin
                        coarse  <= code + 7'd1;
                        read_go <= 1'b1;
                        s_state <= S_LAUNCH;
                        s_next  <= S_FINAL_B;
                    end else if (read_near) begin
                        delta_mid <= read_delta;
                        fine      <= gain_fine_fast(read_delta);
                        read_go   <= 1'b1;
                        s_state   <= S_LAUNCH;
                        s_next    <= S_GAIN_FAST;
                    end else begin
                        fail(OUTSIDE_RANGE, code, rail(read_fast));
                    end
                end

                S_FINAL_B: if (read_done) begin
                    chosen    <= keep_a ? code : code + 7'd1;
                    coarse    <= keep_a ? code : code + 7'd1;
                    delta_mid <= kept_delta;
                    if (near_a || read_near) begin
                        fine    <= gain_fine_fast(kept_delta);
                        read_go <= 1'b1;
                        s_state <= S_LAUNCH;
                        s_next  <= S_GAIN_FAST;
                    end else begin
                        fail((broken_a || read_broken) ? NO_DECODE : OUTSIDE_RANGE, code, rail(fast_a));
                    end
                end

                S_GAIN_FAST: if (read_done) begin
                    delta_fast <= read_delta;
                    if (read_near) begin
                        fine    <= fine + 7'(GAIN_SPAN);
                        read_go <= 1'b1;
                        s_state <= S_LAUNCH;
                        s_next  <= S_GAIN_SLOW;
                    end else begin
                        fail(read_broken ? NO_DECODE : NO_TUNING, chosen, 13'd2048);
                    end
                end

                // The divisor must be at least 512 (a word of at most 2048)
                S_GAIN_SLOW: if (read_done) begin
                    logic signed [19:0] difference;
                    difference = 20'(read_delta) - 20'(delta_fast);
                    if (!read_near && read_broken) begin
                        fail(NO_DECODE, chosen, 13'd2048);
                    end else if (!read_near || difference < 20'sd512) begin
                        fail(NO_TUNING, chosen, 13'd2048);
                    end else begin
                        divisor   <= 19'(difference);
                        dividend  <= 23'(8 * 8192 * GAIN_SPAN) + 23'(difference >>> 1);
                        remainder <= '0;
                        quotient  <= '0;
                        step      <= '0;
                        s_state   <= S_DIVIDE;
                    end
                end

                // Restoring division, one quotient bit a reference
                S_DIVIDE: begin
                    dividend <= {dividend[21:0], 1'b0};
                    if (remainder_shifted >= divisor) begin
                        remainder <= remainder_shifted - divisor;
                        quotient  <= {quotient[11:0], 1'b1};
                    end else begin
                        remainder <= remainder_shifted;
                        quotient  <= {quotient[11:0], 1'b0};
                    end
                    step <= step + 5'd1;
                    if (step == 5'd22) s_state <= S_PRESET;
                end

                S_PRESET: begin
                    if (quotient == '0 || quotient > 13'd4095) begin
                        fail(NO_TUNING, chosen, 13'd2048);
                    end else if (integral_wide < 0 || integral_wide > 33'sd4096) begin
                        result_fine_gain <= 12'(quotient);
                        fail(OUTSIDE_RANGE, chosen, integral_wide < 0 ? 13'd0 : 13'd4096);
                    end else begin
                        result_coarse    <= chosen;
                        result_integral  <= 13'(integral_wide);
                        result_fine_gain <= 12'(quotient);
                        coarse           <= chosen;
                        fine             <= 7'((integral_wide + 33'sd32) >>> 6);
                        read_go          <= 1'b1;
                        s_state          <= S_LAUNCH;
                        s_next           <= S_PERIOD;
                    end
                end

                // The period estimate is a block mean of like pairs, and after the gain readings it holds the
                // DCO at the slow reading's code, up to a percent from the target. This reading refills it at
                // the codes that the loop closes on. Its verdict is not used.
                S_PERIOD: if (read_done) begin
                    done    <= 1'b1;
                    s_state <= S_IDLE;
                end

                default: s_state <= S_IDLE;
            endcase
        end
    end

    // Fine code at the rail that moves the DCO towards the target, in UQ7.6
    function automatic logic [12:0] rail(input logic dco_fast);
        return dco_fast ? 13'd4096 : 13'd0;
    endfunction

    // Ends the search flagged, leaving the DCO at the best codes found
    task automatic fail(input logic [2:0] cause, input logic [6:0] best_coarse, input logic [12:0] best_integral);
        failed          <= 1'b1;
        fail_cause      <= cause;
        done            <= 1'b1;
        result_coarse   <= best_coarse;
        result_integral <= best_integral;
        s_state         <= S_IDLE;
    endtask

    assign busy = s_state != S_IDLE;

endmodule
