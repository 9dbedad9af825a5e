// rtl/tb/model_divider.sv on a clean DCO clock, printing the sampled words at every REF falling edge.
`timescale 1fs/1fs
module edges_divider_tb;

    parameter real FIRST_FS = 5_311;
    parameter real HALF_FS = 97_123;
    parameter int  RELEASE_REF = 3;
    parameter int  REFS = 200;

    logic       ref_clk = 1'b0;
    logic       dco = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] p = 4'd4;
    logic [4:0] div_r, div_f;
    logic       out;

    model_divider #(.SKEW_FS(10_000), .LATE_FS(8_000)) divider (
        .ref_clk, .dco, .rst_n, .p, .div_r, .div_f, .out
    );

    initial begin
        #(FIRST_FS);
        forever #(HALF_FS) dco = ~dco;
    end

    always #2_000_000 ref_clk = ~ref_clk;

    int refs = 0;
    always @(posedge ref_clk) begin
        refs++;
        if (refs == RELEASE_REF) rst_n <= 1'b1;
    end

    // p follows a fixed pattern, written on the falling edge as the logic does
    always @(negedge ref_clk) begin
        $display("ref %0d div_r %0d div_f %0d", refs, div_r, div_f);
        p <= 4'(3 + refs % 3);
        if (refs == REFS) $finish;
    end

endmodule
