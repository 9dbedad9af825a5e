// Type-II proportional-integral loop filter with a thermometer fine-code output.
// The error is e = phase_whole - phase_frac - correction in DCO periods (the normalised phase less the
// cancellation term). Each gain is (8 + mantissa)/8 * 2^-shift in DCO periods per reference per period of
// error (shift 15 gives zero), and the configured fine gain converts it to fine-code LSBs. The integral is
// kept in fine LSBs with 16 fractional bits and clamped to the code range, and the code is
// round(integral - (Kp + Ki) e) clamped to 0..64, so a positive error (DCO behind) lowers the code, which
// switches units out and raises the frequency. The first ACQUIRE_REFS updates after the loop closes use the
// acquisition gains.
module loop_filter #(
    parameter int ACQUIRE_REFS = 32
) (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic signed [13:0] phase_whole,
    input  logic [6:0]         phase_frac,
    input  logic signed [17:0] correction,
    input  logic               closed,
    input  logic               update,
    input  logic               load,
    input  logic [12:0]        integral_preset,
    input  logic [2:0]         kp_track_mantissa,
    input  logic [3:0]         kp_track_shift,
    input  logic [2:0]         ki_track_mantissa,
    input  logic [3:0]         ki_track_shift,
    input  logic [2:0]         kp_acquire_mantissa,
    input  logic [3:0]         kp_acquire_shift,
    input  logic [2:0]         ki_acquire_mantissa,
    input  logic [3:0]         ki_acquire_shift,
    input  logic [11:0]        fine_gain,
    output logic [6:0]         fine_code,
    output logic [63:0]        fine,
    output logic               rail,
    output logic               acquire,
    output logic signed [24:0] integral
);

    localparam logic signed [24:0] CODE_MAX = 25'sd64 <<< 16;
    localparam logic signed [24:0] CODE_MID = 25'sd32 <<< 16;

    // Effective gains in fine LSBs per period for both gain sets: Kp in Q7.9, Ki in Q4.16, and the
    // code path's Kp + Ki in Q7.16
    logic [15:0] kp_track_eff, kp_acquire_eff;
    logic [19:0] ki_track_eff, ki_acquire_eff;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            kp_track_eff   <= '0;
            ki_track_eff   <= '0;
            kp_acquire_eff <= '0;
            ki_acquire_eff <= '0;
        end else begin
            kp_track_eff   <= proportional(scaled_gain(kp_track_mantissa, kp_track_shift, fine_gain));
            ki_track_eff   <= integral_gain(scaled_gain(ki_track_mantissa, ki_track_shift, fine_gain));
            kp_acquire_eff <= proportional(scaled_gain(kp_acquire_mantissa, kp_acquire_shift, fine_gain));
            ki_acquire_eff <= integral_gain(scaled_gain(ki_acquire_mantissa, ki_acquire_shift, fine_gain));
        end
    end

    // (8 + m)/8 * 2^-shift * fine_gain/8 in Q10.16 is the product shifted up by 10
    function automatic logic [25:0] scaled_gain(input logic [2:0] mantissa, input logic [3:0] shift,
                                               input logic [11:0] gain);
        logic [15:0] product;
        product = {12'd0, 1'b1, mantissa} * {4'd0, gain};
        if (shift == 4'd15) return '0;
        return 26'({product, 10'd0} >> shift);
    endfunction

    function automatic logic [15:0] proportional(input logic [25:0] gain);
        return (gain[25:23] != 3'd0) ? 16'hFFFF : gain[22:7];
    endfunction

    function automatic logic [19:0] integral_gain(input logic [25:0] gain);
        return (gain[25:20] != 6'd0) ? 20'hF_FFFF : gain[19:0];
    endfunction

    // Acquisition count
    logic [5:0] updates;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)                                     updates <= '0;
        else if (!closed)                               updates <= '0;
        else if (update && updates != 6'(ACQUIRE_REFS)) updates <= updates + 6'd1;
    end
    assign acquire = updates != 6'(ACQUIRE_REFS);

    logic [19:0] k_int;
    logic [15:0] k_prop;
    assign k_int  = acquire ? ki_acquire_eff : ki_track_eff;
    assign k_prop = acquire ? kp_acquire_eff : kp_track_eff;

    // The error's negative, -e = -phase_whole + phase_frac + correction, in Q.10 periods, so that both
    // products add to the integral. |phase_whole| < 2^13 and |correction| < 2^17, so 21 bits hold it.
    logic signed [20:0] e_sum;
    assign e_sum = -(21'(phase_whole) <<< 4) + $signed({10'd0, phase_frac, 4'd0}) + 21'(correction);

    // One product a gain path, in Q.26 fine LSBs: the code takes (Kp + Ki) e and the integral Ki e. The
    // code path's Kp in Q7.9 is Kp * 2^7 in Q7.16, so Kp e is shifted up by 7 before it joins the
    // integral's sum; the sums are the same integers as with the error terms multiplied one by one.
    logic signed [44:0] prop_term, integral_sum, code_sum;
    assign integral_sum = (45'(integral) <<< 10) + 45'(e_sum) * $signed({1'b0, k_int});
    assign prop_term    = (45'(e_sum) * $signed({1'b0, k_prop})) <<< 7;
    assign code_sum     = integral_sum + 45'sd33554432 + prop_term;

    logic signed [24:0] integral_next;
    logic [6:0]         code_next;
    assign integral_next = clamp_integral(integral_sum);
    assign code_next     = clamp_code(code_sum);

    function automatic logic signed [24:0] clamp_integral(input logic signed [44:0] value);
        if (value < 0)                               return '0;
        else if (value > (45'(CODE_MAX) <<< 10))     return CODE_MAX;
        else                                         return value[34:10];
    endfunction

    function automatic logic [6:0] clamp_code(input logic signed [44:0] value);
        if (value < 0)                     return 7'd0;
        else if (value >= 45'sd65 <<< 26)  return 7'd64;
        else                               return value[32:26];
    endfunction

    function automatic logic [63:0] thermometer(input logic [6:0] code);
        logic [63:0] bits;
        for (int i = 0; i < 64; i++) bits[i] = (7'(i) < code);
        return bits;
    endfunction

    // Preset in UQ7.6 fine LSBs
    logic signed [24:0] preset_value;
    logic [6:0]         preset_code;
    assign preset_value = ({integral_preset, 10'd0} > 23'(CODE_MAX)) ? CODE_MAX : 25'({integral_preset, 10'd0});
    assign preset_code  = clamp_code((45'(preset_value) <<< 10) + 45'sd33554432);

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            integral  <= CODE_MID;
            fine_code <= 7'd32;
            fine      <= thermometer(7'd32);
            rail      <= 1'b0;
        end else if (load) begin
            integral  <= preset_value;
            fine_code <= preset_code;
            fine      <= thermometer(preset_code);
            rail      <= (preset_code == 7'd0) || (preset_code == 7'd64);
        end else if (update) begin
            integral  <= integral_next;
            fine_code <= code_next;
            fine      <= thermometer(code_next);
            rail      <= (code_next == 7'd0) || (code_next == 7'd64);
        end
    end

endmodule
