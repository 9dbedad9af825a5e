// FIR-embedded cancellation of the modulator's accumulated error.
// P sums y - alpha on each REF falling edge from the first word the modulator writes, so it equals the
// modulator's own bounded, zero-mean error c2 - e1, and its history is lined up so that the phase read at
// REF n is corrected with P through y[n-2], the cycle that ended at that edge. The loop sees the phase less
// g_T * (P - MA8(P)), which leaves the eight-tap average of P with its nulls at multiples of f_ref/8, and the
// lock detector sees the phase less g_T * P. The loop's correction is subtracted inside the loop filter, so
// that it joins the filter's one multiply-accumulate; the lock error is formed a reference later from the
// registered phase.
module noise_filter (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               step,
    input  logic signed [2:0]  y,
    input  logic [23:0]        frac,
    input  logic [4:0]         gt_code,
    input  logic               cancel_en,
    input  logic signed [13:0] theta,
    output logic signed [17:0] correction,
    output logic signed [17:0] error_full,
    output logic signed [14:0] p_step
);

    // P in Q3.24 and its history in Q2.12
    logic signed [27:0] p_sum;
    logic signed [14:0] history [9];
    logic               primed;

    logic signed [27:0] p_increment;
    assign p_increment = ($signed({{25{y[2]}}, y}) <<< 24) - $signed({4'b0000, frac});

    // The taps the history is about to hold: the newest, P as summed so far, and the sum of history[1] to
    // history[7], kept as the words shift through. The sum changes with every step and clears with the
    // history, so it always equals the sum of those taps.
    logic signed [14:0] head_next;
    logic signed [19:0] older_sum, older_next;
    always_comb begin
        if (clear) begin
            head_next  = '0;
            older_next = '0;
        end else if (step) begin
            head_next  = 15'(p_sum >>> 12);
            older_next = older_sum + 20'(history[0]) - 20'(history[7]);
        end else begin
            head_next  = history[0];
            older_next = older_sum;
        end
    end

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            p_sum  <= '0;
            primed <= 1'b0;
            for (int k = 0; k < 9; k++) history[k] <= '0;
        end else if (clear) begin
            p_sum  <= '0;
            primed <= 1'b0;
            for (int k = 0; k < 9; k++) history[k] <= '0;
        end else if (step) begin
            // On the first step y still holds the cleared zero of the cycle the restart made
            primed     <= 1'b1;
            p_sum      <= primed ? p_sum + p_increment : p_sum;
            history[0] <= head_next;
            for (int k = 1; k < 9; k++) history[k] <= history[k-1];
        end
    end

    // Step of P between the last two words, for the phase prediction
    assign p_step = history[0] - history[1];

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) older_sum <= '0;
        else        older_sum <= older_next;
    end

    // P[n-2] - MA8(P), eight times over, in Q.12, formed from the taps that the history is about to hold,
    // scaled by g_T = code/16, rounded to 1/1024 period and registered with them. The register holds
    // exactly the correction of the history it sits beside, so the loop filter's multiply starts from a
    // register and the adders of the cancellation leave the path to the codes. g_T is taken on the edge
    // that loads the taps, so a change of gt_code reaches the loop one reference later; the enable acts at
    // once, as a gate after the register.
    logic signed [19:0] spread_next;
    logic signed [25:0] corr_scaled, full_scaled;
    logic signed [17:0] corr_held, full_corr, full_held;
    assign spread_next = 20'(head_next) * 20'sd7 - older_next;
    assign corr_scaled = spread_next * $signed({1'b0, gt_code}) + 26'sd256;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) corr_held <= '0;
        else        corr_held <= 18'(corr_scaled >>> 9);
    end
    assign correction = cancel_en ? corr_held : 18'sd0;
    assign full_scaled = 26'(history[0]) * $signed({1'b0, gt_code}) + 26'sd32;
    assign full_corr   = 18'(full_scaled >>> 6);

    // Lock error of the word registered on the last falling edge, in Q7.10 periods, saturated
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) full_held <= '0;
        else        full_held <= full_corr;
    end

    logic signed [18:0] full_wide;
    assign full_wide  = (19'(theta) <<< 4) - 19'(full_held);
    assign error_full = saturate(full_wide);

    function automatic logic signed [17:0] saturate(input logic signed [18:0] value);
        if (value > 19'sd131071)       return 18'sd131071;
        else if (value < -19'sd131072) return -18'sd131072;
        else                           return value[17:0];
    endfunction

endmodule
