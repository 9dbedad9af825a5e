// TDC word decoder and DCO period estimate.
// The word is cleaned by a three-tap majority and its first 1->0 and 0->1 transitions are found ahead of the
// falling-edge capture flops, which hold the taps of the last rising and falling DCO edges before REF. That
// search runs in the word's stable window (REF + 0.7 ns to the falling edge) to keep it off the
// decode-to-code path. From the captured word, a like pair in range gives one period sample; sixteen make
// one period estimate in 1/16 tap (a reference with no pair adds nothing), and a table with linear
// interpolation turns it into 2^16/period, which scales the rising-edge tap to 1/64 period. A restart drops
// the samples so far and makes the next estimate from four samples, so that a start can close the loop on a
// period measured at its own codes a few references after loading them.
module tdc_decode (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [71:0] q,
    input  logic        average,
    input  logic        load_period,
    input  logic        restart = 1'b0,
    input  logic [10:0] period_preset,
    output logic [6:0]  rise_tap,
    output logic [6:0]  fall_tap,
    output logic        word_ok,
    output logic [6:0]  frac64,
    output logic [10:0] period,
    output logic [13:0] recip,
    output logic        pair_seen,
    output logic        no_pair,
    output logic        fresh
);

    localparam int MIN_SPACING = 8;
    localparam logic [10:0] PERIOD_MIN = 11'(MIN_SPACING * 16);
    localparam logic [10:0] PERIOD_RESET = 11'(32 * 16);

    // Bubble filter
    logic [71:0] clean;
    assign clean[0]  = q[0];
    assign clean[71] = q[71];
    for (genvar i = 1; i < 71; i++) begin : g_clean
        assign clean[i] = (q[i-1] & q[i]) | (q[i] & q[i+1]) | (q[i-1] & q[i+1]);
    end

    // Transitions: bit k marks a change between taps k-1 and k
    function automatic logic [71:0] rises(input logic [71:0] word);
        logic [71:0] marks;
        marks[0] = 1'b0;
        for (int k = 1; k < 72; k++) marks[k] = word[k-1] & ~word[k];
        return marks;
    endfunction

    function automatic logic [71:0] falls(input logic [71:0] word);
        logic [71:0] marks;
        marks[0] = 1'b0;
        for (int k = 1; k < 72; k++) marks[k] = ~word[k-1] & word[k];
        return marks;
    endfunction

    // A pulse of two taps or less survives the filter only in a damaged word
    logic short_pulse;
    always_comb begin
        short_pulse = 1'b0;
        for (int i = 0; i < 69; i++)
            if (clean[i +: 4] == 4'b0110 || clean[i +: 4] == 4'b1001)
                short_pulse = 1'b1;
    end

    // Last edges before REF, ahead of the capture; the second edges are found after it, from the
    // captured word, for the period average alone
    logic [6:0] rise_in, fall_in;
    logic       rise_ok, fall_ok;
    first_two #(.WIDTH(72)) find_rise (.marks(rises(clean)), .first(rise_in), .first_ok(rise_ok),
                                       .second(), .second_ok());
    first_two #(.WIDTH(72)) find_fall (.marks(falls(clean)), .first(fall_in), .first_ok(fall_ok),
                                       .second(), .second_ok());

    // Capture
    logic [71:0] held;
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            held     <= '0;
            rise_tap <= '0;
            fall_tap <= '0;
            word_ok  <= 1'b0;
        end else begin
            held     <= clean;
            rise_tap <= rise_in;
            fall_tap <= fall_in;
            word_ok  <= rise_ok && fall_ok && !short_pulse;
        end
    end

    logic [6:0] rise1, rise2, fall1, fall2;
    logic       rise2_ok, fall2_ok;
    first_two #(.WIDTH(72)) pair_rise (.marks(rises(held)), .first(rise1), .first_ok(),
                                       .second(rise2), .second_ok(rise2_ok));
    first_two #(.WIDTH(72)) pair_fall (.marks(falls(held)), .first(fall1), .first_ok(),
                                       .second(fall2), .second_ok(fall2_ok));

    // Period sample in half taps
    logic [6:0] rise_spacing, fall_spacing;
    logic       rise_pair, fall_pair, pair;
    logic [7:0] sample;
    assign rise_spacing = rise2 - rise1;
    assign fall_spacing = fall2 - fall1;
    assign rise_pair = word_ok && rise2_ok && (rise_spacing >= 7'(MIN_SPACING));
    assign fall_pair = word_ok && fall2_ok && (fall_spacing >= 7'(MIN_SPACING));
    assign pair = rise_pair || fall_pair;
    always_comb begin
        if (rise_pair && fall_pair) sample = {1'b0, rise_spacing} + {1'b0, fall_spacing};
        else if (rise_pair)         sample = {rise_spacing, 1'b0};
        else                        sample = {fall_spacing, 1'b0};
    end
    assign pair_seen = pair;

    // Sixteen-sample average, or four after a restart
    logic [11:0] sum;
    logic [3:0]  count;
    logic [4:0]  missing;
    logic [12:0] sum_next;
    logic        first_window;
    assign sum_next = {1'b0, sum} + 13'(sample);

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sum     <= '0;
            count   <= '0;
            period  <= PERIOD_RESET;
            missing <= '0;
            no_pair <= 1'b0;
            first_window <= 1'b0;
            fresh   <= 1'b0;
        end else if (load_period) begin
            sum     <= '0;
            count   <= '0;
            period  <= (period_preset < PERIOD_MIN) ? PERIOD_MIN : period_preset;
            missing <= '0;
            no_pair <= 1'b0;
        end else if (restart) begin
            sum     <= '0;
            count   <= '0;
            first_window <= 1'b1;
            fresh   <= 1'b0;
        end else if (average) begin
            if (pair) begin
                missing <= '0;
                no_pair <= 1'b0;
                if (first_window && count == 4'd3) begin
                    // sum of 4 samples in half taps, doubled, is the mean in 1/16 tap
                    period  <= {sum_next[9:0], 1'b0};
                    sum     <= '0;
                    count   <= '0;
                    first_window <= 1'b0;
                    fresh   <= 1'b1;
                end else if (count == 4'd15) begin
                    // sum of 16 samples in half taps, halved, is the mean in 1/16 tap
                    period <= sum_next[12:1] + 11'(sum_next[0]);
                    sum    <= '0;
                    count  <= '0;
                end else begin
                    sum   <= sum_next[11:0];
                    count <= count + 4'd1;
                end
            end else if (missing != 5'd16) begin
                missing <= missing + 5'd1;
                if (missing == 5'd15)
                    no_pair <= 1'b1;
            end
        end
    end

    // Reciprocal 2^16 / period, table at whole taps with linear interpolation
    logic [6:0]  whole;
    logic [3:0]  sixteenths;
    logic [13:0] recip_low, recip_high;
    logic [17:0] step_scaled;
    assign whole      = period[10:4];
    assign sixteenths = period[3:0];
    always_comb begin
        recip_low  = 14'd8192;
        recip_high = 14'd8192;
        for (int i = MIN_SPACING; i < 128; i++) begin
            if (whole == 7'(i)) begin
                recip_low  = 14'((65536 + i / 2) / i);
                recip_high = 14'((65536 + (i + 1) / 2) / (i + 1));
            end
        end
    end
    assign step_scaled = (recip_low - recip_high) * sixteenths + 18'd8;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            recip <= 14'((65536 + 16) / 32);
        else
            recip <= recip_low - 14'(step_scaled >> 4);
    end

    // Rising-edge fraction in 1/64 period
    logic [20:0] frac_scaled;
    logic [10:0] frac_rounded;
    assign frac_scaled  = rise_tap * recip + 21'd512;
    assign frac_rounded = frac_scaled[20:10];
    assign frac64 = (frac_rounded > 11'd127) ? 7'd127 : frac_rounded[6:0];

endmodule
