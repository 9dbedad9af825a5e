"""akeclk_core under Icarus: the reset test and the divider ROM (the closed loops are in test_rtl_core_unchanged.py)."""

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

