// Sampler decision offset, measured from the sampler's own words while the DCO runs open loop.
// The two divider words show whether the DCO was high at the sampler's decision time: when it was high, the
// falling-edge word is taken a rising edge earlier than the rising-edge word and differs from it. From the TDC
// word we know where the last rising and falling edges sit, so each reference tells us on which side of those
// edges the decision lies. We keep an estimate of the offset (taps after tap 0, modulo the period) and step it
// a tap towards the nearer edge whenever the level it predicts is wrong. While tracking, the offset goes out
// folded into half a period either side of tap 0; when tracking ends it is latched as a signed tap count, which
// the decode keeps at any later period. After a clear, every CHECK_REFS usable references leave their count of
// wrong predictions for the calibration to judge.
module offset_finder #(
    parameter int SETTLE_REFS = 2,
    parameter int CHECK_REFS = 64
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              track,
    input  logic              clear,
    input  logic              divider_running,
    input  logic              word_ok,
    input  logic [6:0]        rise_tap,
    input  logic [6:0]        fall_tap,
    input  logic [4:0]        div_r,
    input  logic [4:0]        div_f,
    input  logic [10:0]       period,
    output logic signed [5:0] offset,
    output logic [6:0]        checked,
    output logic [6:0]        wrong
);

    // 1/16 tap, like the period
    localparam logic [11:0] STEP = 12'd16;

    // Words from a divider that has run for SETTLE_REFS references, registered with the TDC's taps
    logic [4:0] r_word, f_word;
    logic [1:0] running_refs;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            r_word       <= '0;
            f_word       <= '0;
            running_refs <= '0;
        end else begin
            r_word <= div_r;
            f_word <= div_f;
            if (!divider_running)                      running_refs <= '0;
            else if (running_refs != 2'(SETTLE_REFS)) running_refs <= running_refs + 2'd1;
        end
    end

    logic usable, high;
    assign usable = track && word_ok && running_refs == 2'(SETTLE_REFS);
    assign high   = r_word != f_word;

    // Time from the last rising edge to the decision, and the high time, both modulo the period
    logic [11:0] span, estimate, since_rise, high_time, rise_sixteenths, fall_sixteenths;
    logic [12:0] sum;
    assign span            = {1'b0, period};
    assign rise_sixteenths = {1'b0, rise_tap, 4'd0};
    assign fall_sixteenths = {1'b0, fall_tap, 4'd0};

    always_comb begin
        sum = {1'b0, estimate} + {1'b0, rise_sixteenths};
        if (sum >= {1'b0, span}) sum = sum - {1'b0, span};
        if (sum >= {1'b0, span}) sum = sum - {1'b0, span};
        since_rise = sum[11:0];
        high_time  = (rise_sixteenths >= fall_sixteenths) ? rise_sixteenths - fall_sixteenths
                                                          : rise_sixteenths + span - fall_sixteenths;
    end

    // A wrong prediction moves the estimate towards the nearer edge of the predicted level
    logic predicted, miss, earlier;
    assign predicted = since_rise < high_time;
    assign miss      = usable && (predicted != high);
    assign earlier   = predicted ? (since_rise < {1'b0, high_time[11:1]})
                                 : (13'(since_rise) * 13'd2 < 13'(high_time) + 13'(span));

    logic [6:0] seen, missed;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            estimate <= '0;
            seen     <= '0;
            missed   <= '0;
            checked  <= '0;
            wrong    <= '0;
        end else begin
            if (estimate >= span) begin
                estimate <= estimate - span;
            end else if (miss) begin
                if (earlier) estimate <= (estimate < STEP) ? estimate + span - STEP : estimate - STEP;
                else         estimate <= (estimate + STEP >= span) ? estimate + STEP - span : estimate + STEP;
            end

            if (clear) begin
                seen    <= '0;
                missed  <= '0;
                checked <= '0;
                wrong   <= '0;
            end else if (usable) begin
                if (seen == 7'(CHECK_REFS - 1)) begin
                    checked <= 7'(CHECK_REFS);
                    wrong   <= missed + 7'(miss);
                    seen    <= '0;
                    missed  <= '0;
                end else begin
                    seen   <= seen + 7'd1;
                    missed <= missed + 7'(miss);
                end
            end
        end
    end

    // Folded to (-P/2, P/2] in whole taps and held to the decode's range
    logic [7:0]        whole, whole_span;
    logic signed [8:0] folded;
    logic signed [5:0] live;
    assign whole      = 8'((estimate + 12'd8) >> 4);
    assign whole_span = 8'((span + 12'd8) >> 4);
    assign folded     = (9'(whole) * 9'd2 > 9'(whole_span)) ? $signed(9'(whole)) - $signed(9'(whole_span))
                                                            : $signed(9'(whole));
    assign live       = (folded > 9'sd31) ? 6'sd31 : (folded < -9'sd32) ? -6'sd32 : 6'(folded);

    // The estimate is only a phase of the live period, so a start at another period would fold it afresh (P - 3
    // taps found at 37 taps reads +8 at 26). The last folded value is latched one reference after tracking
    // ends, once the final step has landed, and goes out until tracking starts again.
    logic              tracked;
    logic signed [5:0] latched;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            tracked <= 1'b0;
            latched <= '0;
        end else begin
            tracked <= track;
            if (track || tracked) latched <= live;
        end
    end
    assign offset = (track || tracked) ? live : latched;

endmodule
