// failure count and check task of the unit testbenches
int failures = 0;
task automatic check(input string name, input logic ok);
    if (!ok) begin
        failures++;
        $display("FAIL %s", name);
    end else begin
        $display("ok   %s", name);
    end
endtask
