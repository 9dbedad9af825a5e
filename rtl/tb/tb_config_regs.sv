// Register block: reset values, accepted writes, every refused write and the sticky status.
`timescale 1ps/1ps
module tb_config_regs;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  addr = '0;
    logic [31:0] wdata = '0;
    logic        write = 1'b0;
    logic        busy = 1'b0;
    logic        set_cal_failed = 1'b0, set_lock_lost = 1'b0, set_gt_inactive = 1'b0, set_fine_rail = 1'b0;
    logic        clear_failure = 1'b0;
    logic [2:0]  fail_cause = 3'd1;

    logic [31:0] rdata;
    logic        start, stop, standby, dither_en, cancel_en, calibrate, estimate_gt;
    logic [4:0]  n_int;
    logic [23:0] frac;
    logic [6:0]  coarse_preset;
    logic [12:0] integral_preset;
    logic [10:0] period_preset;
    logic [5:0]  restart_lag;
    logic signed [5:0] sample_offset;
    logic        measure_decode;
    logic [2:0]  kp_track_mantissa, ki_track_mantissa, kp_acquire_mantissa, ki_acquire_mantissa;
    logic [3:0]  kp_track_shift, ki_track_shift, kp_acquire_shift, ki_acquire_shift;
    logic [11:0] fine_gain;
    logic [4:0]  gt_code;
    logic        cal_failed, lock_lost, refused;

    config_regs dut (
        .ref_clk, .rst_n, .addr, .wdata, .write, .busy,
        .set_cal_failed, .fail_cause, .set_lock_lost, .set_gt_inactive, .set_fine_rail, .clear_failure,
        .locked(1'b0), .loop_closed(1'b0), .dco_stopped(1'b0), .no_pair(1'b0), .word_error(1'b0),
        .count_slip(1'b0), .count_miss(1'b0), .state(4'd0), .attempts(4'd0), .result_coarse(7'd41),
        .result_integral(13'd2304), .result_fine_gain(12'd800), .result_gt_code(5'd15),
        .rdata, .start, .stop, .standby, .dither_en, .cancel_en, .calibrate, .estimate_gt,
        .n_int, .frac, .coarse_preset, .integral_preset, .period_preset, .restart_lag, .sample_offset,
        .measure_decode, .kp_track_mantissa, .kp_track_shift, .ki_track_mantissa, .ki_track_shift,
        .kp_acquire_mantissa, .kp_acquire_shift, .ki_acquire_mantissa, .ki_acquire_shift,
        .fine_gain, .gt_code, .cal_failed, .lock_lost, .refused
    );

    always #2000 ref_clk = ~ref_clk;

    `include "tb_check.svh"

    localparam logic [3:0] CONTROL = 4'd0, FREQUENCY = 4'd1, CODES = 4'd2, DECODE = 4'd3;
    localparam logic [3:0] GAINS_TRACK = 4'd4, GAINS_ACQUIRE = 4'd5, CANCEL = 4'd6, STATUS = 4'd8;
    localparam logic [3:0] RESULT = 4'd9;

    // Write on the port for one reference; reports whether start or stop pulsed
    logic started, stopped;
    task automatic write_reg(input logic [3:0] a, input logic [31:0] d);
        @(posedge ref_clk);
        #100;
        addr = a;
        wdata = d;
        write = 1'b1;
        @(posedge ref_clk);
        #100;
        write = 1'b0;
        started = start;
        stopped = stop;
        @(posedge ref_clk);
        #100;
    endtask

    // The read port is combinational, and addr matters to a write only while write is high
    task automatic peek(input logic [3:0] a, output logic [31:0] data);
        addr = a;
        #1;
        data = rdata;
    endtask

    task automatic expect_reg(input string name, input logic [3:0] a, input logic [31:0] value);
        logic [31:0] data;
        peek(a, data);
        check(name, data == value);
    endtask

    // A refused write: flagged with its cause and address, and the register reads as before
    task automatic refuse(input string name, input logic [3:0] a, input logic [31:0] d, input logic [2:0] cause);
        logic [31:0] previous, current, status;
        peek(a, previous);
        write_reg(a, d);
        peek(STATUS, status);
        peek(a, current);
        check({"refused: ", name}, refused && status[8] && status[11:9] == cause && status[15:12] == a
                                   && current == previous && !started);
        write_reg(STATUS, 32'h100);
        peek(STATUS, status);
        check({"refusal cleared after: ", name}, !refused && status[15:8] == 8'd0);
    endtask

    initial begin
        #100;
        expect_reg("reset values: control", CONTROL, 32'h3C);
        expect_reg("reset values: 20.625", FREQUENCY, 32'h14A0_0000);
        expect_reg("reset values: codes", CODES, {11'd0, 13'd2048, 1'b0, 7'd64});
        expect_reg("reset values: decode measured, lag 38", DECODE, {2'd0, 6'd0, 2'd0, 6'd38, 5'd0, 11'd0});
        check("reset decode means measure", measure_decode);
        expect_reg("reset values: tracking gains 7/4 and 7/9", GAINS_TRACK, 32'h9747);
        expect_reg("reset values: acquisition gains 7/3 and 7/6", GAINS_ACQUIRE, 32'h6737);
        expect_reg("reset values: fine gain 512, g_T 16", CANCEL, 32'h0010_0200);
        expect_reg("reset values: status clear", STATUS, 32'd0);
        expect_reg("results read back", RESULT, {3'd0, 5'd15, 4'd0, 12'd800, 1'b0, 7'd41});
        #10_000 rst_n = 1'b1;

        // Accepted writes
        write_reg(FREQUENCY, {3'd0, 5'd18, 24'h4C_CCCD});
        check("18.3 accepted", n_int == 5'd18 && frac == 24'h4C_CCCD && !refused);
        write_reg(FREQUENCY, {3'd0, 5'd26, 24'd0});
        check("26 with zero fraction accepted", n_int == 5'd26 && frac == '0 && !refused);
        write_reg(CODES, {11'd0, 13'd4096, 1'b0, 7'd127});
        check("codes at their limits accepted", coarse_preset == 7'd127 && integral_preset == 13'd4096);
        write_reg(DECODE, {2'd0, 6'h38, 2'd0, 6'd20, 5'd0, 11'd128});
        check("decode accepted", period_preset == 11'd128 && restart_lag == 6'd20 && sample_offset == -6'sd8
                                 && !measure_decode);
        write_reg(GAINS_TRACK, 32'h8615);
        check("tracking gains accepted", kp_track_mantissa == 3'd5 && kp_track_shift == 4'd1
                                          && ki_track_mantissa == 3'd6 && ki_track_shift == 4'd8);
        write_reg(CANCEL, {11'd0, 5'd0, 4'd0, 12'd1});
        check("fine gain 1 and g_T 0 accepted", fine_gain == 12'd1 && gt_code == 5'd0);
        write_reg(CONTROL, 32'h1 | 32'h10);
        check("start pulses for one reference", started && calibrate && !dither_en && !cancel_en);
        expect_reg("start reads back as zero", CONTROL, 32'h10);
        write_reg(FREQUENCY, {3'd0, 5'd20, 24'hA0_0000});

        // Refused writes
        refuse("N_int 17", FREQUENCY, {3'd0, 5'd17, 24'h80_0000}, 3'd1);
        refuse("N_int 27", FREQUENCY, {3'd0, 5'd27, 24'd0}, 3'd1);
        refuse("N_int 26 with a fraction", FREQUENCY, {3'd0, 5'd26, 24'd1}, 3'd2);
        refuse("zero proportional tracking gain", GAINS_TRACK, 32'h80F5, 3'd3);
        refuse("zero integral tracking gain", GAINS_TRACK, 32'hF615, 3'd3);
        refuse("zero proportional acquisition gain", GAINS_ACQUIRE, 32'h60F7, 3'd3);
        refuse("zero integral acquisition gain", GAINS_ACQUIRE, 32'hF737, 3'd3);
        refuse("zero fine-gain word", CANCEL, {11'd0, 5'd16, 4'd0, 12'd0}, 3'd4);
        refuse("integral preset above 64 codes", CODES, {11'd0, 13'd4097, 1'b0, 7'd64}, 3'd7);
        refuse("period preset under 8 taps", DECODE, {2'd0, 6'd0, 2'd0, 6'd16, 5'd0, 11'd127}, 3'd7);
        write_reg(DECODE, {2'd0, 6'd0, 2'd0, 6'd38, 5'd0, 11'd0});
        check("period preset zero accepted, decode measured again", measure_decode && !refused);
        refuse("write to a result register", RESULT, 32'h1, 3'd6);
        refuse("write to an unused address", 4'd15, 32'h1, 3'd6);
        busy = 1'b1;
        refuse("start while a calibration runs", CONTROL, 32'h3D, 3'd5);
        refuse("frequency while a calibration runs", FREQUENCY, {3'd0, 5'd21, 24'd0}, 3'd5);
        refuse("fine gain while a calibration runs", CANCEL, {11'd0, 5'd16, 4'd0, 12'd700}, 3'd5);
        write_reg(CONTROL, 32'h40 | 32'h3C);
        check("stop accepted while a calibration runs", stopped && !refused && !started);
        busy = 1'b0;

        // Sticky flags: set, read, cleared by a one, and an event in the clearing reference wins
        @(negedge ref_clk);
        #100 set_lock_lost = 1'b1;
        set_cal_failed = 1'b1;
        fail_cause = 3'd2;
        @(negedge ref_clk);
        #100 set_lock_lost = 1'b0;
        set_cal_failed = 1'b0;
        check("lock loss and calibration failure flagged", lock_lost && cal_failed);
        expect_reg("status shows both with the cause", STATUS, 32'h0002_0030);
        write_reg(STATUS, 32'h20);
        check("lock loss cleared alone", !lock_lost && cal_failed);
        fork
            write_reg(STATUS, 32'h10);
            begin
                @(posedge ref_clk);
                #200 set_cal_failed = 1'b1;
                @(negedge ref_clk);
                #100 set_cal_failed = 1'b0;
            end
        join
        check("a failure in the clearing reference stays flagged", cal_failed);
        @(negedge ref_clk);
        #100 clear_failure = 1'b1;
        @(negedge ref_clk);
        #100 clear_failure = 1'b0;
        check("a new start clears the failure", !cal_failed);
        expect_reg("status clear again", STATUS, 32'd0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
