// Phase decode on the words of an ss settling run (TDC and sampler as transistors, 5.15625 GHz, 8.64 ps step),
// and of a tt settling run (5.88 ps step) in which one sampled word was one edge stale. The ss words also
// start the decode from first predictions that are off, and from a first word that can't be placed.
`timescale 1ps/1ps
module tb_phase_decode;

    logic               ref_clk = 1'b1;
    logic               rst_n = 1'b0;
    logic               divider_running = 1'b0;
    logic               track_drift = 1'b0;
    logic [23:0]        frac = 24'd10485760;
    logic [5:0]         restart_lag = 6'd38;
    logic signed [5:0]  sample_offset = 6'sd22;
    logic               word_ok = 1'b0;
    logic [6:0]         rise_tap = '0;
    logic [6:0]         frac64 = '0;
    logic [10:0]        period = 11'd512;
    logic [4:0]         div_r = '0;
    logic [4:0]         div_f = '0;
    logic [3:0]         p_before = '0;
    logic signed [14:0] p_step = '0;
    logic signed [13:0] theta_whole, theta;
    logic [6:0]         theta_frac;
    logic               word_used, slip, miss, bad_word;

    phase_decode dut (.*);

    `include "tb_check.svh"

    // One row a REF falling edge: running, word_ok, rise_tap, frac64, period, div_r, div_f, p_before, p_step.
    // Row k decodes the words of REF k - 1.
    localparam int ROWS = 13;
    localparam int FIELDS = 9;
    // ss rows 0 to 12, then the tt rows from TT_FIRST
    localparam int TT_ROWS = 23;
    localparam int TT_FIRST = ROWS;
    int rows [(ROWS + TT_ROWS) * FIELDS] = '{
        0, 0,  0,  0, 512,  0,  0, 0,     0,
        1, 1, 45, 90, 359, 16, 16, 4,     0,
        1, 1, 19, 54, 359,  0,  0, 4,     0,
        1, 1, 10, 29, 359,  7,  4, 4,     0,
        1, 1,  2,  6, 359, 15, 15, 4, -2560,
        1, 1, 22, 63, 359, 31, 31, 5,  1536,
        1, 1, 12, 34, 359, 27, 24, 5,  1536,
        1, 1, 22, 63, 359, 16, 16, 5,  1536,
        1, 1,  8, 23, 359,  3,  0, 4, -2560,
        1, 1, 17, 49, 359,  4,  4, 5,  1536,
        1, 1,  2,  6, 359, 15, 12, 4, -2560,
        1, 1, 13, 37, 359, 28, 28, 5,  1536,
        1, 1,  4, 11, 359, 24, 28, 5,  1536,
        // The tt settling run of commit fbcdcb7 (sample offset 0 taps), saved from its engine with the decode's
        // inputs: row 20's div_r shows c1 as before the DCO edge that the TDC places 0.58 period before REF, one
        // edge stale. Row 21 carries on the phase of rows 17 to 19, so row 20 alone is off by a period.
        0, 0,  0,  0, 512,  0,  0, 0,     0,
        1, 1, 39, 78, 528, 16, 16, 4,     0,
        1, 1,  6, 12, 528,  3,  0, 4,     0,
        1, 1, 26, 50, 528,  7,  7, 4,     0,
        1, 1, 14, 27, 528, 14, 15, 4, -2560,
        1, 1, 12, 23, 528, 30, 31, 5,  1536,
        1, 1, 32, 62, 528, 27, 27, 5,  1536,
        1, 1, 20, 39, 528, 19, 19, 5,  1536,
        1, 1,  5, 10, 528,  2,  3, 4, -2560,
        1, 1, 24, 47, 528,  7,  7, 5,  1536,
        1, 1, 11, 21, 528, 14, 15, 4, -2560,
        1, 1, 30, 58, 528, 31, 31, 5,  1536,
        1, 1, 17, 33, 528, 27, 24, 5,  1536,
        1, 1,  5, 10, 528, 18, 19, 4, -2560,
        1, 1, 25, 48, 528,  3,  3, 5,  1536,
        1, 1, 14, 27, 528,  6,  7, 4, -2560,
        1, 1,  3,  6, 528, 14, 15, 5,  1536,
        1, 1, 24, 47, 533, 31, 31, 5,  1536,
        1, 1, 12, 23, 533, 27, 24, 5,  1536,
        1, 1, 32, 62, 533, 19, 19, 4, -2560,
        1, 1, 19, 37, 533,  3,  3, 4, -2560,
        1, 1,  8, 15, 533,  6,  7, 5,  1536,
        1, 1, 32, 62, 533, 15, 15, 5,  1536
    };

    // In the run itself the sampler's g0 input stayed high from the boundary before REF 5 to the one before
    // REF 8, because the co-simulation dropped the engine's g0 fall; these are the words it held then
    localparam int STUCK_FIRST = 6;
    int stuck [6] = '{31, 28, 20, 20, 7, 4};

    // Phase word after rows 3 to 12: as the run logged it, and from the true words
    int run_theta [10] = '{-29, -70, -63, -39, -15, -55, 15, -6, 27, 53};
    int true_theta [10] = '{-29, -70, -63, -34, 1, -23, 15, -6, 27, 53};
    // div_f wherever a rising edge falls within a quarter period of the sampler (R1)
    logic fall_expected [10] = '{0, 1, 1, 0, 1, 0, 1, 1, 0, 1};

    int          misses, slips, theta_wrong, choice_wrong, miss_rows, slip_rows;

    // Inputs of table row i (ss rows from 0, tt rows from TT_FIRST)
    task automatic apply(input int i);
        divider_running = rows[i * FIELDS + 0] != 0;
        word_ok = rows[i * FIELDS + 1] != 0;
        rise_tap = 7'(rows[i * FIELDS + 2]);
        frac64 = 7'(rows[i * FIELDS + 3]);
        period = 11'(rows[i * FIELDS + 4]);
        div_r = 5'(rows[i * FIELDS + 5]);
        div_f = 5'(rows[i * FIELDS + 6]);
        p_before = 4'(rows[i * FIELDS + 7]);
        p_step = 15'(rows[i * FIELDS + 8]);
    endtask


    // The ss rows from a given first prediction and sample offset. damage 1 refuses the first decoded word
    // (row 3), damage 2 replaces it with a word two edges later, which places the first base two periods off.
    // Counts the missed and slipped rows from first_checked on and the rows whose phase is not the true
    // phase plus one constant number of whole periods. A new base shows as a slip.
    int start_misses, start_slips, start_wrong, start_shift;
    task automatic replay_start(input logic [23:0] start_frac, input logic [5:0] lag, input logic signed [5:0] offset,
                                input int damage, input int first_checked);
        int shift;
        logic shift_known;
        frac = start_frac;
        restart_lag = lag;
        sample_offset = offset;
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        start_misses = 0;
        start_slips = 0;
        start_wrong = 0;
        shift_known = 1'b0;
        for (int k = 0; k < ROWS; k++) begin
            apply(k);
            if (k == 3 && damage == 1) word_ok = 1'b0;
            if (k == 3 && damage == 2) begin
                div_r = 5'd5;
                div_f = 5'd5;
            end
            #10 ref_clk = 1'b0;
            #10 ref_clk = 1'b1;
            if (k >= first_checked) begin
                start_misses += int'(miss);
                start_slips += int'(slip);
                shift = int'(theta) - true_theta[k - 3];
                if (!shift_known) begin
                    start_shift = shift;
                    shift_known = 1'b1;
                end
                start_wrong += int'(shift != start_shift || shift % 64 != 0);
            end
        end
        frac = 24'd10485760;
        restart_lag = 6'd38;
        sample_offset = 6'sd22;
    endtask

    // Phase word after rows 3 to 19, as the run logged it
    int tt_logged [17] = '{14, -27, -23, 2, 25, -10, 17, -21, 6, 31, -10, 16, -27, -6, 17, 41, 2};
    int tt_theta [TT_ROWS];
    logic tt_miss [TT_ROWS], tt_slip [TT_ROWS];

    // jump = 1: row 21's words also one edge stale, as if the phase had moved by a period and stayed there
    task automatic replay_tt(input logic jump);
        sample_offset = 6'sd0;
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        for (int k = 0; k < TT_ROWS; k++) begin
            apply(TT_FIRST + k);
            if (jump && k == 21) begin
                div_r = 5'd7;
                div_f = 5'd7;
            end
            #10 ref_clk = 1'b0;
            #10 ref_clk = 1'b1;
            tt_theta[k] = int'(theta);
            tt_miss[k] = miss;
            tt_slip[k] = slip;
        end
        sample_offset = 6'sd22;
    endtask
    logic        used_fall [ROWS];

    task automatic replay(input logic with_stuck_bit);
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        misses = 0;
        slips = 0;
        theta_wrong = 0;
        choice_wrong = 0;
        miss_rows = 0;
        slip_rows = 0;
        for (int k = 0; k < ROWS; k++) begin
            apply(k);
            if (with_stuck_bit && k >= STUCK_FIRST && k < STUCK_FIRST + 3) begin
                div_r = 5'(stuck[2 * (k - STUCK_FIRST)]);
                div_f = 5'(stuck[2 * (k - STUCK_FIRST) + 1]);
            end
            #10 used_fall[k] = dut.used_fall;
            ref_clk = 1'b0;
            #10 ref_clk = 1'b1;
            if (k >= 3) begin
                misses += miss;
                slips += slip;
                if (miss) miss_rows |= 1 << k;
                if (slip) slip_rows |= 1 << k;
                if (theta != 14'(with_stuck_bit ? run_theta[k - 3] : true_theta[k - 3])) theta_wrong++;
                if (used_fall[k] != fall_expected[k - 3]) choice_wrong++;
            end
        end
    endtask

    initial begin
        replay(1'b0);
        check("true words: every word placed", misses == 0);
        check("true words: no count moved from the prediction", slips == 0);
        check("true words: phase words as before", theta_wrong == 0);
        check("div_r or div_f by the rising edge's quarter", choice_wrong == 0);

        replay(1'b1);
        check("stuck g0: the three words with the stuck bit are refused", miss_rows == 'b111 << STUCK_FIRST);
        check("stuck g0: the next word is placed one edge from the coasted prediction", slip_rows == 1 << 9);
        check("stuck g0: the phase the ss run logged", theta_wrong == 0);

        replay_tt(1'b0);
        theta_wrong = 0;
        for (int k = 3; k < 20; k++) theta_wrong += int'(tt_theta[k] != tt_logged[k - 3] || tt_miss[k] || tt_slip[k]);
        check("tt: rows 3 to 19 placed as the run logged them", theta_wrong == 0);
        check("tt: the stale word after a placed one is refused and coasts", tt_miss[20] && tt_theta[20] == -38);
        check("tt: the next word is placed on the phase of rows 17 to 19 with no move",
              !tt_miss[21] && !tt_slip[21] && tt_theta[21] == -15);

        replay_tt(1'b1);
        check("tt: a move seen on two words in a row is taken on the second",
              tt_miss[20] && !tt_miss[21] && tt_slip[21] && tt_theta[21] == 49);

        // First predictions off. Offset -1 sees the same words in a frame a period earlier, as a folded
        // sampler offset does; a first prediction of 144/64 then lies 1.75 periods from the first word.
        replay_start(24'hFFFFFF, 6'd0, 6'sd22, 0, 3);
        check("first word one period from its prediction: every word placed, true phase",
              start_misses == 0 && start_wrong == 0 && start_shift == 0);
        replay_start(24'd0, 6'd48, -6'sd1, 0, 3);
        check("first word 1.75 periods from its prediction: every word placed, true phase",
              start_misses == 0 && start_wrong == 0 && start_shift == 0);
        replay_start(24'd0, 6'd48, -6'sd1, 1, 4);
        check("first word refused: the base is placed on the next and every word after it is placed",
              start_misses == 0 && start_wrong == 0);
        replay_start(24'd10485760, 6'd38, 6'sd22, 2, 5);
        check("first base two periods off: a new base on the second word off, every word after it placed",
              start_slips == 1 && start_misses == 0 && start_wrong == 0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
