// akeclk_top around behavioural DCO, TDC, divider and sampler: cold start, calibration that can't succeed,
// standby and wake, loss of lock and refused writes. CASE picks the run; "blind" gives the logic a sampler
// whose falling-edge word always repeats the rising-edge one, from a start with DECODE at its reset value;
// "preset" starts from CODES without the calibration.
`timescale 1fs/1fs
module tb_top;

    parameter string CASE = "cold";
    parameter real FCW = 20.625;
    // DCO at coarse 64 and fine 32; the default puts the target 10 MHz below the centre of band 41
    parameter real CENTRE_HZ = 20.625 * 250e6 + 10e6 - 60e6 * 23.0;
    parameter real FINE_HZ = 2.5e6;
    parameter real COARSE_HZ = 60e6;
    parameter real TDC_STEP_FS = 6_000;
    parameter real TDC_OFFSET_FS = 20_000;
    parameter real SKEW_FS = 30_000;
    parameter int  EXPECT_COARSE = 41;
    parameter int  EXPECT_FINE_GAIN = 800;
    parameter int  EXPECT_INTEGRAL = 2304;
    // a planted fault needs one failed check, so its runs may end there
    parameter bit  END_AT_FAILURE = 1'b0;
    // leave DECODE at its reset value, so the logic measures the period and the sampler offset
    parameter bit  MEASURE_DECODE = 1'b0;

    localparam real REF_HALF_FS = 2_000_000;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic        reg_write = 1'b0;
    logic [31:0] reg_rdata;
    logic [71:0] tdc_q = '0;
    logic [4:0]  div_r, div_f;
    logic [6:0]  coarse;
    logic [63:0] fine;
    logic [3:0]  p;
    logic        div_rst_n, dco_en, tdc_en, locked, busy, cal_failed, lock_lost, refused;
    logic        dco, div_out;
    logic        blind = 1'b0;
    logic [4:0]  div_f_seen;
    assign div_f_seen = blind ? div_r : div_f;

    akeclk_top #(.WAKE_REFS(1)) dut (
        .ref_clk, .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_rdata, .tdc_q, .div_r, .div_f(div_f_seen),
        .coarse, .fine, .p, .div_rst_n, .dco_en, .tdc_en, .locked, .busy, .cal_failed, .lock_lost, .refused
    );

    model_dco #(.CENTRE_HZ(CENTRE_HZ), .FINE_HZ(FINE_HZ), .COARSE_HZ(COARSE_HZ)) oscillator (
        .en(dco_en), .coarse, .fine, .out(dco)
    );
    model_divider #(.SKEW_FS(SKEW_FS), .LATE_FS(8_000)) divider (
        .ref_clk, .dco, .rst_n(div_rst_n), .p, .div_r, .div_f, .out(div_out)
    );

    always #(REF_HALF_FS) ref_clk = ~ref_clk;

    `include "model_tdc.svh"

    longint refs = 0;
    always @(posedge ref_clk) refs++;

    // Every output known from the first reference after reset. The words are tested one by one because
    // Icarus 13 reported a fully known concatenation of them as unknown.
    int unknown = 0;
    always @(posedge ref_clk) begin
        if (refs > 2 && ($isunknown(reg_rdata) || $isunknown(coarse) || $isunknown(fine) || $isunknown(p)
                         || $isunknown({div_rst_n, dco_en, tdc_en, locked, busy, cal_failed, lock_lost, refused})))
        begin
            unknown++;
            if (unknown <= 3) $display("FAIL unknown output at reference %0d", refs);
        end
    end

    // Codes that leave the calibrated ones between the calibration and the loop close
    localparam logic [3:0] RESTART_STATE = 4'd2;
    int restart_moves = 0;
    always @(posedge ref_clk) begin
        if (dut.state == RESTART_STATE && !cal_failed && coarse != dut.result_coarse) restart_moves++;
    end

    // START write to the divider's release, and the period estimate at the first closed-loop word
    int  write_ref = -1, release_ref = -1;
    int  first_word_period = -1;
    real first_word_true = 0.0;
    always @(negedge ref_clk)
        if (reg_write && reg_addr == 4'd0 && reg_wdata[0] && !reg_wdata[6]) write_ref = int'(refs);
    always @(posedge div_rst_n) release_ref = int'(refs);
    always @(negedge ref_clk)
        if (first_word_period < 0 && dut.core.update) begin
            first_word_period = int'(dut.period);
            first_word_true = 16.0e15 / oscillator.frequency() / TDC_STEP_FS;
        end

    `include "tb_check.svh"

    always @(failures)
        if (END_AT_FAILURE && failures > 0) begin
            $display("failures = %0d", failures);
            $finish;
        end

    // Register port: driven after a rising edge, taken on the falling edge
    task automatic write_reg(input logic [3:0] addr, input logic [31:0] data);
        @(posedge ref_clk);
        #1000;
        reg_addr  = addr;
        reg_wdata = data;
        reg_write = 1'b1;
        @(posedge ref_clk);
        #1000;
        reg_write = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] addr, output logic [31:0] data);
        @(posedge ref_clk);
        #1000;
        reg_addr = addr;
        #1000;
        data = reg_rdata;
    endtask

    localparam logic [3:0] CONTROL = 4'd0, FREQUENCY = 4'd1, CODES = 4'd2, DECODE = 4'd3, CANCEL = 4'd6;
    localparam logic [3:0] STATUS = 4'd8, RESULT = 4'd9, RESULT2 = 4'd10;
    localparam logic [31:0] RUN_BITS = 32'h3C;   // dither, cancel, calibrate, estimate g_T

    task automatic wait_for(input string what, input int limit, output int count);
        count = -1;
        for (int k = 1; k <= limit; k++) begin
            @(posedge ref_clk);
            if ((what == "locked" && locked) || (what == "idle" && !busy) || (what == "unlocked" && !locked)) begin
                count = k;
                break;
            end
        end
    endtask

    // Compared at run time: Icarus fails on a constant compare of strings of unequal length
    string run = CASE;

    logic [31:0] value, status, result, result2;
    int count, start_ref, fine_before, coarse_before, fine_gain;
    int n_int;
    longint fraction;

    initial begin
        n_int = int'($floor(FCW));
        fraction = longint'((FCW - $floor(FCW)) * 16777216.0);
        #10_000_000 rst_n = 1'b1;
        repeat (2) @(posedge ref_clk);

        blind = run == "blind";
        write_reg(FREQUENCY, {3'd0, 5'(n_int), 24'(fraction)});
        if (!blind && !MEASURE_DECODE) write_reg(DECODE, {2'd0, 6'(int'((TDC_OFFSET_FS + SKEW_FS) / TDC_STEP_FS + 0.5)), 2'd0, 6'd16, 5'd0,
                           11'(int'(16.0 * 1.0e15 / (FCW * 250e6) / TDC_STEP_FS + 0.5))});
        read_reg(FREQUENCY, value);
        check("frequency word written", value == {3'd0, 5'(n_int), 24'(fraction)});

        if (run == "preset") begin
            // The calibration's codes for this DCO, given by hand, and a start that does not calibrate
            write_reg(CODES, {11'd0, 13'(EXPECT_INTEGRAL), 1'b0, 7'(EXPECT_COARSE)});
            write_reg(CANCEL, {11'd0, 5'd16, 4'd0, 12'(EXPECT_FINE_GAIN)});
        end

        start_ref = int'(refs);
        write_reg(CONTROL, (run == "preset" ? RUN_BITS & ~32'h10 : RUN_BITS) | 32'h1);
        repeat (3) @(posedge ref_clk);
        check("start raises busy", busy);

        if (run == "cold" || run == "lose") begin
            // A second start during the band search is refused and changes nothing
            repeat (40) @(posedge ref_clk);
            write_reg(CONTROL, RUN_BITS | 32'h1);
            read_reg(STATUS, status);
            check("start during calibration refused with cause 5", refused && status[11:9] == 3'd5 && busy);
            write_reg(STATUS, 32'h100);
            read_reg(STATUS, status);
            check("refusal cleared by writing its bit", !refused && status[11:9] == 3'd0);
        end

        wait_for("idle", 4000, count);
        read_reg(RESULT, result);
        read_reg(RESULT2, result2);
        read_reg(STATUS, status);
        $display("     start-up ended after %0d references: coarse %0d, fine gain %0d, integral %0d, g_T %0d, state %0d, status %h",
                 int'(refs) - start_ref, result[6:0], result[19:8], result2[12:0], result[28:24], result2[19:16],
                 status);

        if (run == "outside") begin
            check("calibration ends", count > 0);
            check("calibration flagged as failed, target outside the range", cal_failed && status[17:16] == 2'd1);
            repeat (20) @(posedge ref_clk);
            check("loop left open with the DCO running", !dut.loop_closed && dco_en && !div_rst_n);
            check("DCO at the best codes (coarse 0, fine at its fast rail)", coarse == 7'd0 && fine == '0);
        end else if (run == "blind") begin
            check("calibration ends", count > 0);
            check("calibration flagged as failed, words can't be decoded", cal_failed && status[18:16] == 3'd4);
            check("failed at the sampler offset check", dut.finder.checked == 7'd64 && dut.finder.wrong > 7'd16);
        end else if (run == "notune") begin
            check("calibration ends", count > 0);
            check("calibration flagged as failed, fine bank does not tune", cal_failed && status[17:16] == 2'd2);
            repeat (20) @(posedge ref_clk);
            check("loop left open with the DCO running", !dut.loop_closed && dco_en && !div_rst_n);
            check("DCO at the band found with mid fine", coarse == 7'(EXPECT_COARSE) && dut.fine_code == 7'd32);
        end else if (run == "preset") begin
            wait_for("locked", 2500, count);
            $display("     preset start: divider released %0d references after the START write, locked at reference %0d",
                     release_ref - write_ref, int'(refs) - start_ref);
            $display("     period at the first closed-loop word %0d/16 taps, at the loaded codes %0.1f/16",
                     first_word_period, first_word_true);
            check("loaded codes kept", coarse == 7'(EXPECT_COARSE) && !cal_failed);
            check("period at the first closed-loop word within 2% of the loaded codes' own",
                  first_word_period > 0 && $abs(real'(first_word_period) - first_word_true) <= 0.02 * first_word_true);
            check("preset start locks within 10 us", count > 0 && (int'(refs) - start_ref) <= 2500);
            repeat (400) @(posedge ref_clk);
            check("holds lock", locked && !lock_lost);
        end else begin
            check("calibration succeeds", count > 0 && !cal_failed);
            check($sformatf("band search picks coarse %0d", EXPECT_COARSE), result[6:0] == 7'(EXPECT_COARSE));
            fine_gain = int'(result[19:8]);
            check($sformatf("fine-gain word within 3%% of %0d", EXPECT_FINE_GAIN),
                  fine_gain * 100 >= EXPECT_FINE_GAIN * 97 && fine_gain * 100 <= EXPECT_FINE_GAIN * 103);
            check($sformatf("integral preset within one fine code of %0d", EXPECT_INTEGRAL),
                  int'(result2[12:0]) >= EXPECT_INTEGRAL - 64 && int'(result2[12:0]) <= EXPECT_INTEGRAL + 64);
            check("coarse code held at the result through the restart", restart_moves == 0);
            wait_for("locked", 2500, count);
            read_reg(RESULT, result);
            read_reg(STATUS, status);
            $display("     cold start locked at reference %0d (%0d ns), g_T %0d, estimator attempts %0d",
                     int'(refs) - start_ref, (int'(refs) - start_ref) * 4, result[28:24], dut.est_attempts);
            check("cold start locks within 10 us", count > 0 && (int'(refs) - start_ref) <= 2500);
            if (run != "integer")
                check("g_T estimate within 16 +-2", result[28:24] >= 5'd14 && result[28:24] <= 5'd18);
            repeat (400) @(posedge ref_clk);
            check("holds lock", locked && !lock_lost);
            if (run == "integer") begin
                read_reg(RESULT, result);
                read_reg(STATUS, status);
                check("integer word: g_T 16 kept and flagged, estimate retried four times",
                      result[28:24] == 5'd16 && status[6] && dut.est_attempts == 4'd4 && !dut.est_busy);
            end
        end

        if (run == "cold") begin
            // Standby holds the codes; wake with 0.2% drift relocks
            write_reg(CONTROL, RUN_BITS | 32'h2);
            repeat (3) @(posedge ref_clk);
            fine_before = dut.fine_code;
            coarse_before = coarse;
            check("standby stops the DCO and TDC and holds the divider", !dco_en && !tdc_en && !div_rst_n);
            repeat (100) @(posedge ref_clk);
            check("standby holds the codes", dut.fine_code == fine_before && coarse == coarse_before);
            oscillator.drift = 1.002;
            start_ref = int'(refs);
            write_reg(CONTROL, RUN_BITS);
            wait_for("locked", 300, count);
            $display("     wake with 0.2%% drift: locked after %0d references (%0d ns)", int'(refs) - start_ref,
                     (int'(refs) - start_ref) * 4);
            check("relocks after wake within 75 references", count > 0 && int'(refs) - start_ref <= 75);
            repeat (100) @(posedge ref_clk);
            check("holds lock after wake", locked && !lock_lost);
        end

        if (run == "lose") begin
            // A 2% jump is beyond the fine range: lock is lost, flagged, and a fresh cold start relocks
            oscillator.drift = 1.02;
            start_ref = int'(refs);
            wait_for("unlocked", 100, count);
            check("loss of lock seen", count > 0);
            repeat (5) @(posedge ref_clk);
            check("loss of lock flagged", lock_lost);
            wait_for("locked", 4000, count);
            read_reg(RESULT, result);
            $display("     relocked %0d references after the jump, coarse %0d", int'(refs) - start_ref, result[6:0]);
            check("recalibrates and relocks", count > 0 && !cal_failed);
            check("new band is the one below", result[6:0] == 7'(EXPECT_COARSE + 1) ||
                                               result[6:0] == 7'(EXPECT_COARSE + 2));
        end

        check("no unknown output", unknown == 0);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #60_000_000_000;
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
