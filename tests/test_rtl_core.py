"""akeclk_core under Icarus: the reset test, the divider ROM and the lock detector on missed words (the closed loops
are in test_rtl_core_unchanged.py)."""

import subprocess
import sys

from rtl_run import ROOT, failures, figure, rtl_copy, run_bench

sys.path.insert(0, str(ROOT))
from model import divider  # noqa: E402


def test_reset_leaves_no_unknown_output(tmp_path):
    out = run_bench("tb_core_reset", "all", tmp_path)
    assert figure(out, "unknown_outputs") == 0, out
    assert failures(out) == 0, out


def test_reset_test_sees_a_register_without_reset(tmp_path):
    rtl = rtl_copy(tmp_path, "rtl_coarse_no_reset.patch")
    out = run_bench("tb_core_reset", "all", tmp_path, rtl=rtl)
    assert figure(out, "unknown_outputs") > 0, out


def test_divider_rom_is_generated_from_the_model(tmp_path):
    fresh = tmp_path / "div_table.sv"
    subprocess.run([sys.executable, str(ROOT / "rtl" / "gen_div_table.py"), "--out", str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "rtl" / "div_table.sv").read_text()


def rom_entries():
    """{(p_before, old, c2, c1): mask} read back from the generated SystemVerilog."""
    entries = {}
    for line in (ROOT / "rtl" / "div_table.sv").read_text().splitlines():
        line = line.strip()
        if line.startswith("7'd"):
            key, value = line.split(":")
            index = int(key[3:])
            mask = int(value.split("'b")[1].rstrip(";"), 2)
            entries[(index >> 3, (index >> 2) & 1, (index >> 1) & 1, index & 1)] = mask
    return entries


def test_divider_rom_agrees_with_simulated_divider_states():
    entries = rom_entries()
    assert len(entries) == 128
    for p_before in (0, 1, 4, 7, 10, 15):
        for p_after in (0, 9):
            states = divider.window(p_before, p_after)
            # every offset's state lists that offset, and every listed offset shows that state
            for offset, (c1, c2, relative) in states.items():
                mask = entries[(p_before, 1 if relative == -1 else 0, c2, c1)]
                assert mask >> (offset + divider.WINDOW) & 1, (p_before, offset)
            for (p, old, c2, c1), mask in entries.items():
                if p != p_before:
                    continue
                for bit in range(2 * divider.WINDOW + 1):
                    if mask >> bit & 1:
                        assert states[bit - divider.WINDOW] == (c1, c2, -1 if old else 0), (p, bit)


LOCK_BENCH = """
`timescale 1ps/1ps
module tb_lock_missed;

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

    // one reference: a placed word with this error, a missed word (m) or a slip (s)
    task automatic feed(input string kind);
        @(posedge ref_clk);
        valid   = kind == "w";
        missed  = kind == "m";
        slipped = kind == "s";
        @(negedge ref_clk);
        #1 {valid, missed, slipped} = '0;
        $display("%s %0d %0d", kind, locked, lock_lost);
    endtask

    initial begin
        #5000 rst_n = 1'b1;
        repeat (8) feed("w");
        repeat (3) feed("m");
        feed("w");
        repeat (4) feed("m");
        repeat (8) feed("w");
        feed("s");
        repeat (8) feed("w");
        $finish;
    end

endmodule
"""


def test_lock_detect_counts_missed_words_and_drops_on_a_slip(tmp_path):
    bench = tmp_path / "tb_lock_missed.sv"
    bench.write_text(LOCK_BENCH)
    binary = tmp_path / "tb_lock_missed.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "tb_lock_missed", str(bench),
                    str(ROOT / "rtl" / "lock_detect.sv")], check=True, capture_output=True, text=True)
    ran = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in ran.stdout.splitlines() if line[:2] in ("w ", "m ", "s ")]
    locked = "".join(row[1] for row in rows)
    lost = "".join(row[2] for row in rows)
    # lock on the eighth word; three missed words keep it and a placed one in the window clears them; the
    # fourth missed word in a row drops it; a slip drops it at once
    assert locked == "00000001" + "111" + "1" + "1110" + "00000001" + "0" + "00000001"
    assert lost == "00000000" + "000" + "0" + "0001" + "11111111" + "1" + "11111111"
