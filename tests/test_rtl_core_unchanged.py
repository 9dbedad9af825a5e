"""akeclk_core's closed-loop and reset benches pass their own checks and print the committed per-reference traces.

Run as a script with --write to make the traces again from the present rtl/.
"""

import argparse
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from rtl_run import BENCHES, CASES, RTL, failures  # noqa: E402

# Closed loops around behavioural blocks. 5.15625 GHz with dither and a 6 ps TDC step checks lock,
# cancellation near f_ref/2, standby and wake, with the sampler deciding 50 ps after the TDC's tap 0 or 40 ps
# before it; 18.3 at the fast corner's 4 ps step has few like pairs in the line; 26 at the slow corner's
# 11 ps step has a 14-tap period. Each run must pass its own checks and print the committed trace.
LOOPS = {
    "n20.625_tt": {},
    "n20.625_sampler_early": {"TDC_OFFSET_FS": -40000, "SKEW_FS": 0},
    "n18.3_ff": {"FCW": 18.3, "TDC_STEP_FS": 4000, "START_ERROR": -0.002, "CHECK_CANCEL": 0},
    "n26_ss": {"FCW": 26.0, "TDC_STEP_FS": 11000, "DITHER": 0, "CHECK_CANCEL": 0},
}
CASES_RUN = {f"loop_{name}": ("tb_core_loop", parameters) for name, parameters in LOOPS.items()}
CASES_RUN["reset"] = ("tb_core_reset", {})
MODELS = ("model_dco", "model_divider")


def trace_path(case):
    return CASES / f"rtl_core_trace_{case}.txt"


def run_traced(case, work):
    """Bench output with one trace line a reference, less the simulator's own $finish line."""
    top, parameters = CASES_RUN[case]
    sources = [BENCHES / f"{top}.sv", BENCHES / "core_trace.sv"]
    sources += [BENCHES / f"{model}.sv" for model in MODELS] if top == "tb_core_loop" else []
    sources += sorted(RTL.glob("*.sv"))
    binary = Path(work) / f"{case}.vvp"
    command = ["iverilog", "-g2012", "-I", str(BENCHES), f"-DTRACE_TOP={top}", "-o", str(binary), "-s", top, "-s", "core_trace"]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    subprocess.run(command + [str(path) for path in sources], check=True, capture_output=True, text=True)
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp exited with {ran.returncode} for {case}:\n{ran.stdout[-2000:]}{ran.stderr}")
    return [line for line in ran.stdout.splitlines() if "$finish called" not in line]


def header(case, source):
    return f"# tests/test_rtl_core_unchanged.py --write {case}: {CASES_RUN[case][0]} with core_trace, rtl/ {source}"


@pytest.mark.parametrize("case", sorted(CASES_RUN))
def test_core_trace_unchanged(case, tmp_path):
    expected = trace_path(case).read_text().splitlines()
    assert expected[0].startswith("# tests/test_rtl_core_unchanged.py"), expected[0]
    got = run_traced(case, tmp_path)
    assert failures("\n".join(got)) == 0
    assert len(got) == len(expected) - 1, f"{len(got)} lines against {len(expected) - 1}"
    for number, (line, reference) in enumerate(zip(got, expected[1:]), start=1):
        assert line == reference, f"line {number} differs:\n  now  {line}\n  was  {reference}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", nargs="*", metavar="CASE", help="cases to write (all when none given)")
    parser.add_argument("--work", default="/tmp", help="folder for the compiled benches")
    parser.add_argument("--source", default="of the working tree", help="where rtl/ came from, for the header")
    args = parser.parse_args()
    for case in args.write or sorted(CASES_RUN):
        lines = run_traced(case, args.work)
        trace_path(case).write_text("\n".join([header(case, args.source)] + lines) + "\n")
        print(f"{case}: {len(lines)} lines")


if __name__ == "__main__":
    main()
