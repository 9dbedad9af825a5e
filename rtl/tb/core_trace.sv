// Per-reference record of akeclk_core's outputs in a bench, for the comparison against committed traces.
`ifndef TRACE_TOP
`define TRACE_TOP tb_core_loop
`endif
module core_trace;

    // Sampled on the REF falling edge ahead of its updates, so each line holds what the last reference
    // left. The fine word is logged as its count of ones and whether it is the thermometer of fine_code.
    int   line = 0;
    logic thermometer;
    always @(negedge `TRACE_TOP.ref_clk) begin
        line++;
        thermometer = 1'b1;
        for (int i = 0; i < 64; i++)
            if (`TRACE_TOP.fine[i] !== (i < `TRACE_TOP.fine_code)) thermometer = 1'b0;
        $display("trace %0d %h %0d%s %h %b%b%b%b%b%b%b%b%b%b%b %h %h", line, `TRACE_TOP.coarse,
                 $countones(`TRACE_TOP.fine), thermometer ? "t" : "u",
                 `TRACE_TOP.p, `TRACE_TOP.div_rst_n, `TRACE_TOP.dco_en, `TRACE_TOP.tdc_en, `TRACE_TOP.locked,
                 `TRACE_TOP.loop_closed, `TRACE_TOP.lock_lost, `TRACE_TOP.fine_rail, `TRACE_TOP.no_pair,
                 `TRACE_TOP.word_error, `TRACE_TOP.count_slip, `TRACE_TOP.count_miss, `TRACE_TOP.fine_code,
                 `TRACE_TOP.theta);
    end

endmodule
