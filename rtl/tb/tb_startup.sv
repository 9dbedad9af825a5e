// Start-up controller on its own: every transition, every bounded wait and the retry rule.
`timescale 1ps/1ps
module tb_startup;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0, stop = 1'b0, standby = 1'b0, calibrate = 1'b1, estimate_gt = 1'b1;
    logic       cal_done = 1'b0, cal_failed = 1'b0, est_done = 1'b0, est_found = 1'b0, est_inactive = 1'b0;
    logic       locked = 1'b0, fine_rail = 1'b0;
    logic       period_free = 1'b0, period_fresh = 1'b1;
    logic [2:0] cal_cause = 3'd0;

    logic [3:0] state;
    logic       busy, calibrating, cal_start, est_start, abort, core_start, keep_period, restart_period;
    logic       load_config, load_results, apply_gt, set_cal_failed, set_lock_lost, set_gt_inactive;
    logic       set_fine_rail, clear_failure;
    logic [2:0] fail_cause;

    startup dut (.*);

    always #2000 ref_clk = ~ref_clk;

    localparam logic [3:0] IDLE = 4'd0, CALIBRATE = 4'd1, RESTART = 4'd2, ACQUIRE = 4'd3, ESTIMATE = 4'd4;
    localparam logic [3:0] LOCKING = 4'd5, LOCKED = 4'd6, RELOCK = 4'd7, STANDBY = 4'd8, WAKING = 4'd9;
    localparam logic [3:0] FAILED = 4'd10;

    `include "tb_check.svh"

    // Pulses, and a record of the ones the controller gave
    int cal_starts = 0, est_starts = 0, lock_losses = 0, failures_flagged = 0, gt_applied = 0, inactive_flags = 0;
    logic [2:0] last_cause;
    always @(negedge ref_clk) begin
        #10;
        if (cal_start) cal_starts++;
        if (est_start) est_starts++;
        if (set_lock_lost) lock_losses++;
        if (apply_gt) gt_applied++;
        if (set_gt_inactive) inactive_flags++;
        if (set_cal_failed) begin
            failures_flagged++;
            last_cause = fail_cause;
        end
    end

    // One-reference pulse on an input. Icarus 13 can't pass a variable by reference or switch on a string
    // argument, so the input goes by number.
    localparam int START = 0, STOP = 1, CAL_DONE = 2, EST_DONE = 3;
    task automatic pulse(input int which);
        @(posedge ref_clk);
        #100 set_input(which, 1'b1);
        @(posedge ref_clk);
        #100 set_input(which, 1'b0);
    endtask

    task automatic set_input(input int which, input logic value);
        case (which)
            START:    start = value;
            STOP:     stop = value;
            CAL_DONE: cal_done = value;
            default:  est_done = value;
        endcase
    endtask

    // References until the state is reached, or -1 after limit
    task automatic reach(input logic [3:0] wanted, input int limit, output int count);
        count = -1;
        for (int k = 0; k <= limit; k++) begin
            if (state == wanted) begin
                count = k;
                break;
            end
            @(posedge ref_clk);
        end
    endtask

    int count, restarts;

    initial begin
        #10_000 rst_n = 1'b1;
        check("reset leaves IDLE with the loop open", state == IDLE && !core_start && !busy && !keep_period);

        // Cold start through to lock
        pulse(START);
        reach(CALIBRATE, 3, count);
        check("start runs the calibration", count >= 0 && cal_starts == 1 && busy && calibrating);
        repeat (20) @(posedge ref_clk);
        pulse(CAL_DONE);
        reach(RESTART, 3, count);
        check("a good calibration restarts with the loop open", count >= 0 && !core_start && keep_period);
        reach(ACQUIRE, 4, count);
        check("the divider is held two references", count >= 0 && count <= 2 && core_start);
        reach(ESTIMATE, 40, count);
        check("acquisition lasts 36 references", count >= 34 && count <= 37 && est_starts == 1);
        repeat (5) @(posedge ref_clk);
        est_found = 1'b1;
        pulse(EST_DONE);
        reach(LOCKING, 3, count);
        check("an estimate is applied", count >= 0 && gt_applied == 1);
        locked = 1'b1;
        reach(LOCKED, 3, count);
        check("lock ends the start-up", count >= 0 && !busy);

        // Loss of lock that comes back
        locked = 1'b0;
        reach(RELOCK, 3, count);
        check("loss of lock flagged, loop kept closed", count >= 0 && lock_losses == 1 && core_start);
        repeat (50) @(posedge ref_clk);
        locked = 1'b1;
        reach(LOCKED, 3, count);
        check("lock back within 256 references", count >= 0 && cal_starts == 1);

        // Standby and wake
        standby = 1'b1;
        reach(STANDBY, 3, count);
        check("standby keeps the loop's start", count >= 0 && core_start);
        locked = 1'b0;
        repeat (30) @(posedge ref_clk);
        check("no loss of lock flagged in standby", lock_losses == 1);
        standby = 1'b0;
        reach(WAKING, 3, count);
        check("wake", count >= 0 && core_start);
        repeat (20) @(posedge ref_clk);
        locked = 1'b1;
        reach(LOCKED, 3, count);
        check("relock after wake", count >= 0);

        // Loss of lock that lasts: one fresh cold start, then FAILED
        locked = 1'b0;
        reach(CALIBRATE, 270, count);
        check("no lock in 256 references starts a fresh calibration", count >= 250 && cal_starts == 2);
        pulse(CAL_DONE);
        reach(ESTIMATE, 50, count);
        pulse(EST_DONE);
        reach(LOCKING, 3, count);
        check("the retry closes and estimates again", count >= 0 && est_starts == 2 && gt_applied == 2);
        reach(FAILED, 600, count);
        check("no lock within 512 references after the retry ends in FAILED", count >= 500
              && failures_flagged == 1 && last_cause == 3'd3 && !core_start);

        // A calibration that fails
        est_found = 1'b0;
        pulse(START);
        reach(CALIBRATE, 3, count);
        cal_failed = 1'b1;
        cal_cause = 3'd1;
        pulse(CAL_DONE);
        reach(FAILED, 3, count);
        check("a failed calibration ends in FAILED with its cause", count >= 0 && failures_flagged == 2
              && last_cause == 3'd1 && !core_start && !busy);
        cal_failed = 1'b0;

        // No modulator activity: flagged, the start-up goes on
        pulse(START);
        pulse(CAL_DONE);
        reach(ESTIMATE, 50, count);
        repeat (10) @(posedge ref_clk);
        est_inactive = 1'b1;
        reach(LOCKING, 3, count);
        check("an inactive window is flagged and the start-up goes on", count >= 0 && inactive_flags == 1);
        est_inactive = 1'b0;
        locked = 1'b1;
        reach(LOCKED, 3, count);
        est_found = 1'b1;
        pulse(EST_DONE);
        repeat (2) @(posedge ref_clk);
        check("a later estimate is still applied", gt_applied == 3);

        // An estimator that never ends
        locked = 1'b0;
        pulse(STOP);
        reach(IDLE, 3, count);
        check("stop opens the loop", count >= 0 && !core_start);
        est_found = 1'b0;
        pulse(START);
        pulse(CAL_DONE);
        reach(ESTIMATE, 50, count);
        reach(LOCKING, 520, count);
        check("the estimate is given up after 512 references", count >= 500 && inactive_flags == 2);

        // Presets only
        pulse(STOP);
        calibrate = 1'b0;
        estimate_gt = 1'b0;
        pulse(START);
        reach(RESTART, 3, count);
        check("without calibrate a start goes straight to the restart", count >= 0 && cal_starts == 5);
        reach(LOCKING, 50, count);
        check("without estimate_gt acquisition goes straight to lock", count >= 0 && est_starts == 4);

        // Presets with the period measured: the estimate restarts for the three references after the start
        // and the divider waits for the estimate after it. period_fresh falls at the restart, as in the core.
        pulse(STOP);
        period_free = 1'b1;
        pulse(START);
        reach(RESTART, 3, count);
        restarts = 0;
        repeat (3) begin
            @(negedge ref_clk);
            restarts += int'(restart_period);
            #10 period_fresh = 1'b0;
        end
        @(negedge ref_clk);
        check("the period estimate restarts for three references", restarts == 3 && !restart_period);
        repeat (5) @(posedge ref_clk);
        check("the divider waits for the estimate at the loaded codes", state == RESTART && !core_start);
        period_fresh = 1'b1;
        reach(ACQUIRE, 3, count);
        check("a fresh estimate closes the loop", count >= 0 && count <= 2 && core_start);

        pulse(STOP);
        period_fresh = 1'b0;
        pulse(START);
        reach(RESTART, 3, count);
        reach(ACQUIRE, 40, count);
        check("without an estimate the loop closes after 32 references", count >= 30 && count <= 32);

        // A calibrated start does not wait
        pulse(STOP);
        calibrate = 1'b1;
        pulse(START);
        pulse(CAL_DONE);
        reach(RESTART, 3, count);
        check("a calibrated start leaves the estimate alone", !restart_period);
        reach(ACQUIRE, 4, count);
        check("a calibrated start holds the divider two references", count >= 0 && count <= 2);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100_000_000;
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
