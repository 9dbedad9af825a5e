"""The d_cosim smoke deck of the logic, and its reading of the ngspice table."""

import subprocess
import sys

import pytest

from rtl_run import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import logic_cosim  # noqa: E402
from logic_cosim import SmokeError, coarse_word, level, p_word, read_table  # noqa: E402

VDD = logic_cosim.VDD


def test_smoke_deck_codes_and_p_move_as_expected(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_cosim.py"), "--work", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert values["failures"] == "0"
    assert values["idle_p"] == "4" and values["idle_coarse"] == "37"
    assert values["run_p_sum"] == str(16 * 4 + 10)


def write_table(path, rows):
    header = "time " + " ".join(f"v({name})" for name in logic_cosim.COLUMNS)
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def table_with(bits_at):
    """Rows at 0, 1 and 2 ns; bits_at maps a column name to its three levels."""
    rows = []
    for index, time in enumerate((0.0, 1e-9, 2e-9)):
        row = [time]
        for name in logic_cosim.COLUMNS:
            row.append(VDD * bits_at.get(name, (0, 0, 0))[index])
        rows.append(row)
    return rows


def test_reader_decodes_words_msb_first(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, table_with({"p2": (0, 1, 1), "p0": (1, 0, 1), "coarse6": (0, 0, 1), "coarse0": (1, 1, 0)}))
    rows = read_table(path)
    assert p_word(rows, 0.5e-9) == 1
    assert p_word(rows, 1.5e-9) == 4
    assert p_word(rows, 2e-9) == 5
    assert coarse_word(rows, 0.0) == 1
    assert coarse_word(rows, 2e-9) == 64


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(SmokeError):
        read_table(tmp_path / "absent.txt")


def test_reader_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, table_with({}))
    path.write_text(path.read_text().replace("0.000000e+00", "nan?", 1))
    with pytest.raises(SmokeError):
        read_table(path)


def test_reader_refuses_a_short_header(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(ref)\n0 0\n1e-9 0.7\n")
    with pytest.raises(SmokeError):
        read_table(path)


def test_level_refuses_a_node_between_levels_and_times_outside(tmp_path):
    path = tmp_path / "t.txt"
    rows = table_with({})
    rows[1][1 + logic_cosim.COLUMNS.index("p0")] = VDD / 2
    write_table(path, rows)
    rows = read_table(path)
    with pytest.raises(SmokeError):
        level(rows, "p0", 1.2e-9)
    with pytest.raises(SmokeError):
        level(rows, "p0", 3e-9)
