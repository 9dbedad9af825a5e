#!/usr/bin/env python3
"""Logic smoke run: akeclk_cosim under ngspice d_cosim, checking the codes, p and the enables it drives."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "logic_cosim.sp"
VDD = 0.7

# Configuration compiled into the wrapper for this run
PARAMETERS = {
    "N_INT": 20,
    "FRAC": 0xA00000,
    "DITHER_EN": 0,
    "COARSE_PRESET": 37,
    "INTEGRAL_PRESET": 2560,
    "PERIOD_PRESET": 512,
}

# REF rises at 2 + 4k ns and falls at 4 + 4k ns; reset is released at 11 ns, start at 31 ns (sampled at
# 34 ns), standby from 123 ns (126 ns) to 151 ns (154 ns wake, 158 ns divider release).
REF_FIRST_NS = 2.0
REF_PERIOD_NS = 4.0
COLUMNS = ["ref", "coarse6", "coarse5", "coarse4", "coarse3", "coarse2", "coarse1", "coarse0",
           "fine0", "fine31", "fine39", "fine40", "fine63", "p3", "p2", "p1", "p0",
           "div_rst_n", "dco_en", "tdc_en", "loop_closed"]


class SmokeError(RuntimeError):
    """The run could not be made or read."""


def read_table(path):
    """Rows of floats from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise SmokeError(f"no output table {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SmokeError(f"output table {path} is empty")
    header = lines[0].split()
    if len(header) != len(COLUMNS) + 1:
        raise SmokeError(f"output table has {len(header)} columns, expected {len(COLUMNS) + 1}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SmokeError(f"line {number} of {path} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SmokeError(f"line {number} of {path}: {error}") from None
    times = [row[0] for row in rows]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise SmokeError("output table times do not increase")
    return rows


def level(rows, name, time_s):
    """Logic level of a read-back node at a time: the last sample at or before it against VDD/2."""
    column = COLUMNS.index(name) + 1
    if time_s < rows[0][0] or time_s > rows[-1][0]:
        raise SmokeError(f"{time_s * 1e9:.3f} ns is outside the run")
    low, high = 0, len(rows) - 1
    while low < high:
        middle = (low + high + 1) // 2
        if rows[middle][0] <= time_s:
            low = middle
        else:
            high = middle - 1
    value = rows[low][column]
    if abs(value - VDD / 2) < 0.1 * VDD:
        raise SmokeError(f"{name} is between levels ({value:.3f} V) at {time_s * 1e9:.3f} ns")
    return int(value > VDD / 2)


def word(rows, names, time_s):
    """Binary word from read-back nodes listed MSB first."""
    value = 0
    for name in names:
        value = (value << 1) | level(rows, name, time_s)
    return value


def p_word(rows, time_s):
    return word(rows, ["p3", "p2", "p1", "p0"], time_s)


def coarse_word(rows, time_s):
    return word(rows, [f"coarse{i}" for i in range(6, -1, -1)], time_s)


def fine_probe(rows, time_s):
    """Fine bits 0, 31, 39, 40 and 63 as a string, which places the thermometer code."""
    return "".join(str(level(rows, f"fine{i}", time_s)) for i in (0, 31, 39, 40, 63))


def ref_rise_ns(k):
    return REF_FIRST_NS + REF_PERIOD_NS * k


def figures(rows):
    """Figures of the smoke run, each a number, from the read-back table."""
    ns = 1e-9
    result = {}

    # reset: coarse 64, fine 32, p 0, DCO enabled, divider held
    result["reset_coarse"] = coarse_word(rows, 8 * ns)
    result["reset_fine_ok"] = int(fine_probe(rows, 8 * ns) == "11000")
    result["reset_p"] = p_word(rows, 8 * ns)
    result["reset_dco_en"] = level(rows, "dco_en", 8 * ns)
    result["reset_div_rst_n"] = level(rows, "div_rst_n", 8 * ns)

    # idle: presets (coarse 37, fine 40) and the integer word on p
    result["idle_coarse"] = coarse_word(rows, 29 * ns)
    result["idle_fine_ok"] = int(fine_probe(rows, 29 * ns) == "11100")
    result["idle_p"] = p_word(rows, 29 * ns)
    result["idle_div_rst_n"] = level(rows, "div_rst_n", 29 * ns)

    # run: p sampled half a nanosecond after 16 REF rising edges, between its falling-edge updates
    samples = [p_word(rows, (ref_rise_ns(k) + 0.5) * ns) for k in range(10, 26)]
    result["run_p_low"] = min(samples)
    result["run_p_high"] = max(samples)
    result["run_p_sum"] = sum(samples)
    result["run_div_rst_n"] = level(rows, "div_rst_n", 40 * ns)
    result["run_loop_closed"] = level(rows, "loop_closed", 40 * ns)
    result["run_fine_ok"] = int(fine_probe(rows, 120 * ns) == "11100")
    result["run_coarse"] = coarse_word(rows, 120 * ns)

    # standby and wake
    result["standby_dco_en"] = level(rows, "dco_en", 140 * ns)
    result["standby_tdc_en"] = level(rows, "tdc_en", 140 * ns)
    result["standby_div_rst_n"] = level(rows, "div_rst_n", 140 * ns)
    result["standby_p"] = p_word(rows, 140 * ns)
    result["standby_fine_ok"] = int(fine_probe(rows, 140 * ns) == "11100")
    result["wake_dco_en"] = level(rows, "dco_en", 157 * ns)
    result["wake_div_rst_n_before"] = level(rows, "div_rst_n", 157 * ns)
    result["wake_div_rst_n"] = level(rows, "div_rst_n", 161 * ns)
    return result


# Expected figures: alpha = 5/8 undithered gives y of 10 ones in every 16 references
EXPECTED = {
    "reset_coarse": 64, "reset_fine_ok": 1, "reset_p": 0, "reset_dco_en": 1, "reset_div_rst_n": 0,
    "idle_coarse": 37, "idle_fine_ok": 1, "idle_p": 4, "idle_div_rst_n": 0,
    "run_p_low": 4, "run_p_high": 5, "run_p_sum": 16 * 4 + 10, "run_div_rst_n": 1, "run_loop_closed": 1,
    "run_fine_ok": 1, "run_coarse": 37,
    "standby_dco_en": 0, "standby_tdc_en": 0, "standby_div_rst_n": 0, "standby_p": 4, "standby_fine_ok": 1,
    "wake_dco_en": 1, "wake_div_rst_n_before": 0, "wake_div_rst_n": 1,
}


def compile_wrapper(work):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-o", str(work / "akeclk_cosim.vvp"), "-s", "akeclk_cosim"]
    command += [f"-Pakeclk_cosim.{name}={value}" for name, value in PARAMETERS.items()]
    result = subprocess.run(command + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise SmokeError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def run_deck(work):
    shutil.copy(DECK, work / DECK.name)
    result = subprocess.run(["ngspice", "-b", "-o", "logic_cosim.log", DECK.name], cwd=work,
                            capture_output=True, text=True)
    log = (work / "logic_cosim.log").read_text() if (work / "logic_cosim.log").is_file() else ""
    text = log + result.stdout + result.stderr
    for trap in ("aborted", "Timestep too small", "Error", "error:"):
        if trap in text:
            raise SmokeError(f"ngspice reported '{trap}'; see {work / 'logic_cosim.log'}")
    if result.returncode != 0:
        raise SmokeError(f"ngspice exited with {result.returncode}")
    return read_table(work / "logic_cosim.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "logic_cosim")
    args = parser.parse_args()
    args.work.mkdir(parents=True, exist_ok=True)
    try:
        compile_wrapper(args.work)
        rows = run_deck(args.work)
        found = figures(rows)
    except SmokeError as error:
        print(f"logic_cosim: {error}", file=sys.stderr)
        return 1
    failures = 0
    for name, value in found.items():
        print(f"{name} = {value}")
        if value != EXPECTED[name]:
            failures += 1
            print(f"logic_cosim: {name} is {value}, expected {EXPECTED[name]}", file=sys.stderr)
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
