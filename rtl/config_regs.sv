// Register block on a synchronous write port in the REF domain.
// Writes are taken on the REF falling edge, the edge the datapath runs on, so that every configuration field
// reaches the loop from a flop a whole reference away. A write that carries an illegal value, or that comes
// while a start-up runs, is refused whole: the running field keeps its value, and STATUS records the refusal,
// its cause and its address until software clears it. A period preset of zero, the reset value, leaves the
// period and the sampler offset to be measured at the start.
module config_regs (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [31:0] wdata,
    input  logic        write,
    input  logic        busy,

    // sticky events and live state for STATUS
    input  logic        set_cal_failed,
    input  logic [2:0]  fail_cause,
    input  logic        set_lock_lost,
    input  logic        set_gt_inactive,
    input  logic        set_fine_rail,
    input  logic        clear_failure,
    input  logic        locked,
    input  logic        loop_closed,
    input  logic        dco_stopped,
    input  logic        no_pair,
    input  logic        word_error,
    input  logic        count_slip,
    input  logic        count_miss,
    input  logic [3:0]  state,
    input  logic [3:0]  attempts,
    input  logic [6:0]  result_coarse,
    input  logic [12:0] result_integral,
    input  logic [11:0] result_fine_gain,
    input  logic [4:0]  result_gt_code,

    output logic [31:0] rdata,
    output logic        start,
    output logic        stop,
    output logic        standby,
    output logic        dither_en,
    output logic        cancel_en,
    output logic        calibrate,
    output logic        estimate_gt,
    output logic [4:0]  n_int,
    output logic [23:0] frac,
    output logic [6:0]  coarse_preset,
    output logic [12:0] integral_preset,
    output logic [10:0] period_preset,
    output logic [5:0]  restart_lag,
    output logic signed [5:0] sample_offset,
    output logic        measure_decode,
    output logic [2:0]  kp_track_mantissa,
    output logic [3:0]  kp_track_shift,
    output logic [2:0]  ki_track_mantissa,
    output logic [3:0]  ki_track_shift,
    output logic [2:0]  kp_acquire_mantissa,
    output logic [3:0]  kp_acquire_shift,
    output logic [2:0]  ki_acquire_mantissa,
    output logic [3:0]  ki_acquire_shift,
    output logic [11:0] fine_gain,
    output logic [4:0]  gt_code,
    output logic        cal_failed,
    output logic        lock_lost,
    output logic        refused
);

    localparam logic [3:0] CONTROL       = 4'd0;
    localparam logic [3:0] FREQUENCY     = 4'd1;
    localparam logic [3:0] CODES         = 4'd2;
    localparam logic [3:0] DECODE        = 4'd3;
    localparam logic [3:0] GAINS_TRACK   = 4'd4;
    localparam logic [3:0] GAINS_ACQUIRE = 4'd5;
    localparam logic [3:0] CANCEL        = 4'd6;
    localparam logic [3:0] STATUS        = 4'd8;
    localparam logic [3:0] RESULT        = 4'd9;
    localparam logic [3:0] RESULT2       = 4'd10;

    // Refusal causes
    localparam logic [2:0] NONE           = 3'd0;
    localparam logic [2:0] N_INT_RANGE    = 3'd1;
    localparam logic [2:0] FRACTION_AT_26 = 3'd2;
    localparam logic [2:0] ZERO_GAIN      = 3'd3;
    localparam logic [2:0] ZERO_FINE_GAIN = 3'd4;
    localparam logic [2:0] BUSY           = 3'd5;
    localparam logic [2:0] NOT_WRITABLE   = 3'd6;
    localparam logic [2:0] VALUE_RANGE    = 3'd7;

    // Legality of the write on the port
    logic [4:0]  new_n_int;
    logic [23:0] new_frac;
    logic [12:0] new_integral;
    logic [10:0] new_period;
    logic [3:0]  new_kp_shift, new_ki_shift;
    logic [11:0] new_fine_gain;
    logic        new_stop;
    assign new_n_int     = wdata[28:24];
    assign new_frac      = wdata[23:0];
    assign new_integral  = wdata[20:8];
    assign new_period    = wdata[10:0];
    assign new_kp_shift  = wdata[7:4];
    assign new_ki_shift  = wdata[15:12];
    assign new_fine_gain = wdata[11:0];
    assign new_stop      = wdata[6];

    logic [2:0] cause;
    always_comb begin
        cause = NONE;
        case (addr)
            CONTROL:
                if (busy && !new_stop) cause = BUSY;
            FREQUENCY:
                if (busy)                                        cause = BUSY;
                else if (new_n_int < 5'd18 || new_n_int > 5'd26) cause = N_INT_RANGE;
                else if (new_n_int == 5'd26 && new_frac != '0)   cause = FRACTION_AT_26;
            CODES:
                if (busy)                         cause = BUSY;
                else if (new_integral > 13'd4096) cause = VALUE_RANGE;
            DECODE:
                if (busy)                       cause = BUSY;
                else if (new_period != '0 && new_period < 11'd128) cause = VALUE_RANGE;
            GAINS_TRACK, GAINS_ACQUIRE:
                if (busy)                                          cause = BUSY;
                else if (new_kp_shift == 4'd15 || new_ki_shift == 4'd15) cause = ZERO_GAIN;
            CANCEL:
                if (busy)                      cause = BUSY;
                else if (new_fine_gain == '0)  cause = ZERO_FINE_GAIN;
            STATUS: cause = NONE;
            default: cause = NOT_WRITABLE;
        endcase
    end

    logic accept;
    assign accept = write && (cause == NONE);

    // Configuration
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            standby             <= 1'b0;
            dither_en           <= 1'b1;
            cancel_en           <= 1'b1;
            calibrate           <= 1'b1;
            estimate_gt         <= 1'b1;
            n_int               <= 5'd20;
            frac                <= 24'hA0_0000;
            coarse_preset       <= 7'd64;
            integral_preset     <= 13'd2048;
            period_preset       <= 11'd0;
            restart_lag         <= 6'd38;
            sample_offset       <= 6'sd0;
            kp_track_mantissa   <= 3'd7;
            kp_track_shift      <= 4'd4;
            ki_track_mantissa   <= 3'd7;
            ki_track_shift      <= 4'd9;
            kp_acquire_mantissa <= 3'd7;
            kp_acquire_shift    <= 4'd3;
            ki_acquire_mantissa <= 3'd7;
            ki_acquire_shift    <= 4'd6;
            fine_gain           <= 12'd512;
            gt_code             <= 5'd16;
        end else if (accept) begin
            case (addr)
                CONTROL: begin
                    standby     <= wdata[1];
                    dither_en   <= wdata[2];
                    cancel_en   <= wdata[3];
                    calibrate   <= wdata[4];
                    estimate_gt <= wdata[5];
                end
                FREQUENCY: begin
                    n_int <= wdata[28:24];
                    frac  <= wdata[23:0];
                end
                CODES: begin
                    coarse_preset   <= wdata[6:0];
                    integral_preset <= wdata[20:8];
                end
                DECODE: begin
                    period_preset <= wdata[10:0];
                    restart_lag   <= wdata[21:16];
                    sample_offset <= wdata[29:24];
                end
                GAINS_TRACK: begin
                    kp_track_mantissa <= wdata[2:0];
                    kp_track_shift    <= wdata[7:4];
                    ki_track_mantissa <= wdata[10:8];
                    ki_track_shift    <= wdata[15:12];
                end
                GAINS_ACQUIRE: begin
                    kp_acquire_mantissa <= wdata[2:0];
                    kp_acquire_shift    <= wdata[7:4];
                    ki_acquire_mantissa <= wdata[10:8];
                    ki_acquire_shift    <= wdata[15:12];
                end
                CANCEL: begin
                    fine_gain <= wdata[11:0];
                    gt_code   <= wdata[20:16];
                end
                default: ;
            endcase
        end
    end

    assign measure_decode = period_preset == '0;

    // Commands last one reference
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            start <= 1'b0;
            stop  <= 1'b0;
        end else begin
            start <= accept && addr == CONTROL && wdata[0] && !wdata[6];
            stop  <= accept && addr == CONTROL && wdata[6];
        end
    end

    // Sticky status; a one written to a flag clears it, and a new event in the same reference wins
    logic       gt_inactive, fine_rail;
    logic [2:0] failure;
    logic [2:0] refused_cause;
    logic [3:0] refused_addr;
    logic       clearing;
    assign clearing = write && addr == STATUS;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_failed    <= 1'b0;
            failure       <= '0;
            lock_lost     <= 1'b0;
            gt_inactive   <= 1'b0;
            fine_rail     <= 1'b0;
            refused       <= 1'b0;
            refused_cause <= NONE;
            refused_addr  <= '0;
        end else begin
            if (set_cal_failed) begin
                cal_failed <= 1'b1;
                failure    <= fail_cause;
            end else if (clear_failure || (clearing && wdata[4])) begin
                cal_failed <= 1'b0;
                failure    <= '0;
            end

            if (set_lock_lost)                 lock_lost <= 1'b1;
            else if (clearing && wdata[5])     lock_lost <= 1'b0;

            if (set_gt_inactive)               gt_inactive <= 1'b1;
            else if (clearing && wdata[6])     gt_inactive <= 1'b0;

            if (set_fine_rail)                 fine_rail <= 1'b1;
            else if (clearing && wdata[7])     fine_rail <= 1'b0;

            if (write && cause != NONE) begin
                refused       <= 1'b1;
                refused_cause <= cause;
                refused_addr  <= addr;
            end else if (clearing && wdata[8]) begin
                refused       <= 1'b0;
                refused_cause <= NONE;
                refused_addr  <= '0;
            end
        end
    end

    // Read port
    logic [31:0] status_word;
    assign status_word = {4'd0, state, 1'b0, no_pair, count_miss, count_slip, word_error, failure,
                          refused_addr, refused_cause, refused, fine_rail, gt_inactive, lock_lost, cal_failed,
                          dco_stopped, loop_closed, busy, locked};

    always_comb begin
        case (addr)
            CONTROL:       rdata = {26'd0, estimate_gt, calibrate, cancel_en, dither_en, standby, 1'b0};
            FREQUENCY:     rdata = {3'd0, n_int, frac};
            CODES:         rdata = {11'd0, integral_preset, 1'b0, coarse_preset};
            DECODE:        rdata = {2'd0, sample_offset, 2'd0, restart_lag, 5'd0, period_preset};
            GAINS_TRACK:   rdata = {16'd0, ki_track_shift, 1'b0, ki_track_mantissa,
                                    kp_track_shift, 1'b0, kp_track_mantissa};
            GAINS_ACQUIRE: rdata = {16'd0, ki_acquire_shift, 1'b0, ki_acquire_mantissa,
                                    kp_acquire_shift, 1'b0, kp_acquire_mantissa};
            CANCEL:        rdata = {11'd0, gt_code, 4'd0, fine_gain};
            STATUS:        rdata = status_word;
            RESULT:        rdata = {3'd0, result_gt_code, 4'd0, result_fine_gain, 1'b0, result_coarse};
            RESULT2:       rdata = {4'd0, attempts, 4'd0, state, 3'd0, result_integral};
            default:       rdata = '0;
        endcase
    end

endmodule
