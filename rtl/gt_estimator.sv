// g_T estimator: sign-data correlation of the phase word with the modulator's output, two words back.
// After a start it sums y over 64 words (K + 1) for FCW_est, then over the next 32 words (M + 1) it sums
// (C[i] - C[i-1]) sign(q[i-2]) and |q[i-2]| with q = 64 y - sum(y), and resolves g_T = 16 sum_c / sum_q bit by
// bit without a divider. y[i-2] comes from the step of P that the noise filter lines up with word i. A window
// whose sum of |q| is under MIN_ACTIVITY keeps the running code, flags it and starts again, at most
// MAX_ATTEMPTS times.
module gt_estimator #(
    parameter int AVERAGE_WORDS = 64,
    parameter int CORRELATE_WORDS = 32,
    parameter int MIN_ACTIVITY = 8 * 64,
    parameter int MAX_ATTEMPTS = 4
) (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               abort,
    input  logic               word_valid,
    input  logic signed [13:0] theta,
    input  logic signed [14:0] word_step,
    input  logic [23:0]        frac,
    output logic               busy,
    output logic               done,
    output logic               found,
    output logic               inactive,
    output logic [4:0]         gt_code,
    output logic [3:0]         attempts
);

    localparam logic [1:0] IDLE      = 2'd0;
    localparam logic [1:0] AVERAGE   = 2'd1;
    localparam logic [1:0] CORRELATE = 2'd2;
    localparam logic [1:0] RESOLVE   = 2'd3;

    // y of the word: P steps by y - alpha, so adding alpha back and rounding gives y exactly
    logic signed [15:0] y_scaled;
    logic signed [2:0]  y;
    assign y_scaled = 16'(word_step) + $signed({4'd0, frac[23:12]}) + 16'sd2048;
    assign y        = 3'(y_scaled >>> 12);

    logic [1:0]         state;
    logic [6:0]         count;
    logic signed [8:0]  y_sum;
    logic signed [13:0] last_theta;
    logic signed [21:0] sum_c;
    logic [15:0]        sum_q;
    logic [2:0]         bit_index;
    logic [4:0]         code;

    // q = 64 y - sum(y) and its sign
    logic signed [9:0]  q;
    logic [9:0]         q_magnitude;
    logic signed [14:0] delta;
    assign q           = (10'(y) <<< 6) - 10'(y_sum);
    assign q_magnitude = q[9] ? 10'(-q) : 10'(q);
    assign delta       = 15'(theta) - 15'(last_theta);

    // Trial of the next bit: (2 trial - 1) sum_q <= 32 sum_c
    logic [4:0]         trial;
    logic signed [27:0] lhs, rhs;
    assign trial = code | (5'd16 >> bit_index);
    assign lhs   = $signed({1'b0, (6'(trial) << 1) - 6'd1}) * $signed({1'b0, sum_q});
    assign rhs   = 28'(sum_c) <<< 5;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            count      <= '0;
            y_sum      <= '0;
            last_theta <= '0;
            sum_c      <= '0;
            sum_q      <= '0;
            bit_index  <= '0;
            code       <= '0;
            done       <= 1'b0;
            found      <= 1'b0;
            inactive   <= 1'b0;
            gt_code    <= 5'd16;
            attempts   <= '0;
        end else if (abort) begin
            state <= IDLE;
        end else if (start) begin
            state    <= AVERAGE;
            count    <= '0;
            y_sum    <= '0;
            done     <= 1'b0;
            found    <= 1'b0;
            inactive <= 1'b0;
            attempts <= '0;
            gt_code  <= 5'd16;
        end else begin
            case (state)
                IDLE: ;
                AVERAGE: if (word_valid) begin
                    y_sum      <= y_sum + 9'(y);
                    last_theta <= theta;
                    if (count == 7'(AVERAGE_WORDS - 1)) begin
                        state <= CORRELATE;
                        count <= '0;
                        sum_c <= '0;
                        sum_q <= '0;
                    end else begin
                        count <= count + 7'd1;
                    end
                end
                CORRELATE: if (word_valid) begin
                    last_theta <= theta;
                    sum_q      <= sum_q + 16'(q_magnitude);
                    if (q > 0)      sum_c <= sum_c + 22'(delta);
                    else if (q < 0) sum_c <= sum_c - 22'(delta);
                    if (count == 7'(CORRELATE_WORDS - 1)) begin
                        state     <= RESOLVE;
                        bit_index <= '0;
                        code      <= '0;
                    end else begin
                        count <= count + 7'd1;
                    end
                end
                RESOLVE: begin
                    if (bit_index == 3'd0) attempts <= attempts + 4'd1;
                    if (sum_q < 16'(MIN_ACTIVITY)) begin
                        // Too little modulator activity for a ratio
                        inactive <= 1'b1;
                        count    <= '0;
                        y_sum    <= '0;
                        if (attempts + 4'd1 >= 4'(MAX_ATTEMPTS)) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            state <= AVERAGE;
                        end
                    end else begin
                        if (lhs <= rhs) code <= trial;
                        if (bit_index == 3'd4) begin
                            state   <= IDLE;
                            done    <= 1'b1;
                            found   <= 1'b1;
                            gt_code <= (lhs <= rhs) ? trial : code;
                        end else begin
                            bit_index <= bit_index + 3'd1;
                        end
                    end
                end
            endcase
        end
    end

    assign busy = state != IDLE;

endmodule
