// Lock detector: eight in a row within +-2 TDC steps, window edges, both signs, hysteresis, period scaling,
// missed words and slips.
`timescale 1ps/1ps
module tb_lock_detect;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        clear = 1'b0;
    logic        valid = 1'b0;
    logic        missed = 1'b0;
    logic        slipped = 1'b0;
    logic signed [17:0] error_full = '0;
    logic [13:0] recip = 14'd2048;
    logic        locked, lock_lost;

    lock_detect dut (.*);

    always #2000 ref_clk = ~ref_clk;

    int failures = 0;
    task automatic check(input string name, input logic ok);
        if (!ok) begin
            failures++;
            $display("FAIL %s (locked %0d lost %0d)", name, locked, lock_lost);
        end else begin
            $display("ok   %s", name);
        end
    endtask

    // One valid reference with the given lock error in 1/1024 period
    task automatic feed(input int value);
        @(posedge ref_clk);
        error_full = 18'(value);
        valid = 1'b1;
        @(negedge ref_clk);
        #1 valid = 1'b0;
    endtask

    // One reference with a word the decode could not place, or one that moved its count
    task automatic miss();
        @(posedge ref_clk);
        missed = 1'b1;
        @(negedge ref_clk);
        #1 missed = 1'b0;
    endtask

    task automatic slip();
        @(posedge ref_clk);
        slipped = 1'b1;
        @(negedge ref_clk);
        #1 slipped = 1'b0;
    endtask

    initial begin
        #5000 rst_n = 1'b1;

        // 32-tap period: 2 steps = 64/1024 period
        repeat (7) feed(64);
        check("seven references at the window edge are not lock", !locked);
        feed(-64);
        check("the eighth locks", locked && !lock_lost);

        clear = 1'b1;
        @(negedge ref_clk);
        #1 clear = 1'b0;
        check("clear drops lock", !locked);
        repeat (7) feed(10);
        feed(65);
        repeat (7) feed(-10);
        check("one reference just outside restarts the count", !locked);
        feed(0);
        check("eight in a row after it lock", locked);

        // Hysteresis: outside +-2 but inside +-8 steps keeps lock; four beyond +-8 drop it
        repeat (6) feed(200);
        check("errors inside +-8 steps keep lock", locked);
        repeat (3) feed(-257);
        check("three beyond +-8 steps keep lock", locked);
        feed(300);
        check("the fourth drops lock and sets the flag", !locked && lock_lost);

        // 16-tap period doubles the window
        recip = 14'd4096;
        repeat (8) feed(-128);
        check("window follows the period", locked);

        // A missed word counts as one beyond +-8 steps, a placed word in the window clears the count, and a
        // slip drops lock at once
        clear = 1'b1;
        @(negedge ref_clk);
        #1 clear = 1'b0;
        recip = 14'd2048;
        repeat (8) feed(0);
        check("locked again after clear", locked && !lock_lost);
        repeat (3) miss();
        check("three missed words keep lock", locked);
        feed(0);
        repeat (3) miss();
        check("a placed word restarts the missed count", locked);
        miss();
        check("the fourth missed word in a row drops lock and sets the flag", !locked && lock_lost);
        repeat (7) feed(0);
        check("a missed word restarts the count to lock", !locked);
        feed(0);
        check("eight placed words lock again", locked);
        slip();
        check("a slip drops lock at once", !locked);
        repeat (7) feed(0);
        check("seven placed words after a slip are not lock", !locked);
        feed(0);
        check("the eighth after a slip locks", locked);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
