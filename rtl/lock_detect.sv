// Lock detector on the fully cancelled phase error, with its window in TDC steps.
// Lock is declared after eight references in a row in_window +-2 steps, and dropped after four in a row outside
// the wide window. A word the decode could not place (missed) counts as outside it, so a loop that coasts on its
// prediction loses lock. A word that moved the decode's count of whole periods (slipped) drops lock at once,
// since the output has then moved whole periods against REF even when the phase error that follows is small.
module lock_detect (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               valid,
    input  logic               missed,
    input  logic               slipped,
    input  logic signed [17:0] error_full,
    input  logic [13:0]        recip,
    output logic               locked,
    output logic               lock_lost
);

    localparam int LOCK_COUNT = 8;
    localparam int UNLOCK_COUNT = 4;

    // 2 steps = 2 * 2^16/period / 2^16 periods, in Q.10
    logic [17:0] window, wide_window;
    logic [17:0] magnitude;
    logic        in_window, in_wide_window;
    assign window         = 18'((15'(recip) + 15'd16) >> 5);
    assign wide_window    = window << 2;
    assign magnitude      = error_full[17] ? 18'(-error_full) : 18'(error_full);
    assign in_window      = magnitude <= window;
    assign in_wide_window = magnitude <= wide_window;

    logic [3:0] good, bad;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            good      <= '0;
            bad       <= '0;
            locked    <= 1'b0;
            lock_lost <= 1'b0;
        end else if (clear) begin
            good      <= '0;
            bad       <= '0;
            locked    <= 1'b0;
            lock_lost <= 1'b0;
        end else if (slipped) begin
            good   <= '0;
            locked <= 1'b0;
            if (locked) lock_lost <= 1'b1;
        end else if (valid || missed) begin
            if (valid && in_window) begin
                if (good != 4'(LOCK_COUNT)) good <= good + 4'd1;
                if (good == 4'(LOCK_COUNT - 1)) locked <= 1'b1;
            end else begin
                good <= '0;
            end
            if (valid && in_wide_window) begin
                bad <= '0;
            end else begin
                if (bad != 4'(UNLOCK_COUNT)) bad <= bad + 4'd1;
                if (locked && bad == 4'(UNLOCK_COUNT - 1)) begin
                    locked    <= 1'b0;
                    lock_lost <= 1'b1;
                end
            end
        end
    end

endmodule
