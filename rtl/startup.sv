// Start-up, standby and loss-of-lock controller above the loop core.
// A start runs the band search and gain calibration (or takes the preset codes), restarts the divider on a
// REF edge with the modulator and P cleared, closes the loop on acquisition gains, estimates g_T and waits
// for lock. A start on the preset codes while the period is measured (period_free) holds the divider until
// the core has measured the period at those codes. Every wait is bounded by a count of references. A lock
// that is lost, or never comes, is flagged and answered by one fresh cold start; a second failure, or a
// calibration that can't succeed, ends in FAILED with the loop open and the DCO running at the best codes
// found.
module startup #(
    parameter int RESTART_REFS = 2,
    parameter int ACQUIRE_REFS = 36,
    parameter int ESTIMATE_REFS = 512,
    parameter int LOCK_REFS = 512,
    parameter int RELOCK_REFS = 256,
    parameter int PERIOD_REFS = 32
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       stop,
    input  logic       standby,
    input  logic       calibrate,
    input  logic       estimate_gt,
    input  logic       cal_done,
    input  logic       cal_failed,
    input  logic [2:0] cal_cause,
    input  logic       est_done,
    input  logic       est_found,
    input  logic       est_inactive,
    input  logic       locked,
    input  logic       fine_rail,
    input  logic       period_free,
    input  logic       period_fresh,
    output logic [3:0] state,
    output logic       busy,
    output logic       calibrating,
    output logic       cal_start,
    output logic       est_start,
    output logic       abort,
    output logic       core_start,
    output logic       keep_period,
    output logic       restart_period,
    output logic       load_config,
    output logic       load_results,
    output logic       apply_gt,
    output logic       set_cal_failed,
    output logic [2:0] fail_cause,
    output logic       set_lock_lost,
    output logic       set_gt_inactive,
    output logic       set_fine_rail,
    output logic       clear_failure
);

    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] CALIBRATE = 4'd1;
    localparam logic [3:0] RESTART   = 4'd2;
    localparam logic [3:0] ACQUIRE   = 4'd3;
    localparam logic [3:0] ESTIMATE  = 4'd4;
    localparam logic [3:0] LOCKING   = 4'd5;
    localparam logic [3:0] LOCKED    = 4'd6;
    localparam logic [3:0] RELOCK    = 4'd7;
    localparam logic [3:0] STANDBY   = 4'd8;
    localparam logic [3:0] WAKING    = 4'd9;
    localparam logic [3:0] FAILED    = 4'd10;

    localparam logic [2:0] NO_LOCK = 3'd3;

    logic [9:0] wait_count;
    logic       retried, use_calibration, est_done_before;

    // The loaded codes reach the DCO two references into RESTART (the top's active codes, then the core's),
    // and the first word taken at them is captured a reference later, so the period samples of the first
    // LOAD_REFS references are dropped
    localparam int LOAD_REFS = 3;
    logic measure_period;
    assign measure_period = !use_calibration && period_free;
    assign restart_period = state == RESTART && measure_period && wait_count < 10'(LOAD_REFS);

    // An estimate that ends after the start-up has moved on still takes effect
    logic est_finished;
    assign est_finished = est_done && !est_done_before;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            wait_count      <= '0;
            retried         <= 1'b0;
            use_calibration <= 1'b0;
            cal_start       <= 1'b0;
            est_start       <= 1'b0;
            abort           <= 1'b0;
            load_config     <= 1'b0;
            load_results    <= 1'b0;
            apply_gt        <= 1'b0;
            set_cal_failed  <= 1'b0;
            fail_cause      <= '0;
            set_lock_lost   <= 1'b0;
            set_gt_inactive <= 1'b0;
            set_fine_rail   <= 1'b0;
            clear_failure   <= 1'b0;
            est_done_before <= 1'b0;
        end else begin
            est_done_before <= est_done;
            cal_start       <= 1'b0;
            est_start       <= 1'b0;
            abort           <= 1'b0;
            load_config     <= 1'b0;
            load_results    <= 1'b0;
            apply_gt        <= 1'b0;
            set_cal_failed  <= 1'b0;
            set_lock_lost   <= 1'b0;
            set_gt_inactive <= 1'b0;
            set_fine_rail   <= 1'b0;
            clear_failure   <= 1'b0;
            wait_count      <= wait_count + 10'd1;

            if (stop) begin
                state <= IDLE;
                abort <= 1'b1;
            end else case (state)
                IDLE, FAILED: if (start) begin
                    retried         <= 1'b0;
                    use_calibration <= calibrate;
                    load_config     <= 1'b1;
                    clear_failure   <= 1'b1;
                    wait_count      <= '0;
                    if (calibrate) begin
                        state     <= CALIBRATE;
                        cal_start <= 1'b1;
                    end else begin
                        state <= RESTART;
                    end
                end

                CALIBRATE: if (cal_done) begin
                    load_results <= 1'b1;
                    wait_count   <= '0;
                    if (cal_failed) begin
                        state          <= FAILED;
                        set_cal_failed <= 1'b1;
                        fail_cause     <= cal_cause;
                    end else begin
                        state <= RESTART;
                    end
                end

                // The divider stays held here, so the loop closes through a restart on a REF edge. On the
                // preset codes the period estimate restarts once they reach the DCO and the loop waits for it,
                // for PERIOD_REFS at most (a DCO with no like pair in the line goes on as before).
                RESTART: if (measure_period ? (period_fresh && wait_count >= 10'(LOAD_REFS))
                                              || wait_count == 10'(PERIOD_REFS - 1)
                                            : wait_count == 10'(RESTART_REFS - 1)) begin
                    state      <= ACQUIRE;
                    wait_count <= '0;
                end

                ACQUIRE: if (wait_count == 10'(ACQUIRE_REFS - 1)) begin
                    wait_count <= '0;
                    if (estimate_gt) begin
                        state     <= ESTIMATE;
                        est_start <= 1'b1;
                    end else begin
                        state <= LOCKING;
                    end
                end

                // A window without modulator activity keeps g_T at 16 and is flagged; the estimator then
                // retries on its own while the start-up goes on to lock
                ESTIMATE: begin
                    if (est_finished) begin
                        state      <= LOCKING;
                        wait_count <= '0;
                        if (est_found) apply_gt <= 1'b1;
                        else           set_gt_inactive <= 1'b1;
                    end else if (est_inactive && wait_count != '0) begin
                        state           <= LOCKING;
                        wait_count      <= '0;
                        set_gt_inactive <= 1'b1;
                    end else if (wait_count == 10'(ESTIMATE_REFS - 1)) begin
                        state           <= LOCKING;
                        wait_count      <= '0;
                        abort           <= 1'b1;
                        set_gt_inactive <= 1'b1;
                    end
                end

                LOCKING: begin
                    apply_gt <= est_finished && est_found;
                    if (locked) begin
                        state <= LOCKED;
                    end else if (wait_count == 10'(LOCK_REFS - 1)) begin
                        no_lock();
                    end
                end

                LOCKED: begin
                    apply_gt      <= est_finished && est_found;
                    set_fine_rail <= fine_rail;
                    wait_count    <= '0;
                    if (standby) begin
                        state <= STANDBY;
                    end else if (!locked) begin
                        state         <= RELOCK;
                        set_lock_lost <= 1'b1;
                    end
                end

                // The loop stays closed on its own codes while the lock is given a chance to come back
                RELOCK: begin
                    if (standby) begin
                        state <= STANDBY;
                    end else if (locked) begin
                        state <= LOCKED;
                    end else if (wait_count == 10'(RELOCK_REFS - 1)) begin
                        no_lock();
                    end
                end

                STANDBY: begin
                    wait_count <= '0;
                    if (!standby) state <= WAKING;
                end

                WAKING: begin
                    if (standby) begin
                        state <= STANDBY;
                    end else if (locked) begin
                        state <= LOCKED;
                    end else if (wait_count == 10'(RELOCK_REFS - 1)) begin
                        set_lock_lost <= 1'b1;
                        no_lock();
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // No lock in time: one fresh cold start, then FAILED with the loop open
    task automatic no_lock();
        wait_count <= '0;
        if (!retried && use_calibration) begin
            retried   <= 1'b1;
            state     <= CALIBRATE;
            cal_start <= 1'b1;
        end else begin
            state          <= FAILED;
            set_cal_failed <= 1'b1;
            fail_cause     <= NO_LOCK;
        end
    endtask

    assign busy        = (state == CALIBRATE) || (state == RESTART) || (state == ACQUIRE) || (state == ESTIMATE)
                         || (state == LOCKING);
    assign calibrating = state == CALIBRATE;
    assign core_start  = (state == ACQUIRE) || (state == ESTIMATE) || (state == LOCKING) || (state == LOCKED)
                         || (state == RELOCK) || (state == STANDBY) || (state == WAKING);
    assign keep_period = (state != IDLE);

endmodule
