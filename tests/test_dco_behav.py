import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import dco_fit as d  # noqa: E402

SOURCE = ROOT / "benches" / "behav" / "dco_behav.v"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
VDD = 0.7
MODEL = d.PeriodModel(t0=113.0e-12, tau=(2.29e-12, 4.53e-12, 9.30e-12, 18.5e-12, 37.1e-12, 74.2e-12, 147.8e-12),
                      tau_fine=0.1466e-12, hidden=13.6e-12, beta=-6.6e7)


def icarus_periods(tmp_path, steps, start=30e-12):
    """Run dco_behav in Icarus; steps is a list of (time_fs, en, coarse, fine_count). Returns rising-edge times (fs)."""
    lines = [
        "`timescale 1fs/1fs",
        "module tb;",
        "   reg en = 0; reg [6:0] c = 0; reg [63:0] f = 0;",
        "   wire [0:0] q;",
        "   dco_behav dut({en, c}, f[63:32], f[31:0], q);",
    ] + [f"   defparam dut.{k} = {v:.9e};" for k, v in MODEL.parameters().items()] + [
        f"   defparam dut.START = {start:.9e};",
        "   always @(posedge q[0]) $display(\"%0.3f\", $realtime);",
        "   initial begin",
    ]
    now = 0
    for at, en, coarse, fine in steps:
        lines.append(f"      #{at - now} en = {en}; c = {coarse}; f = (64'd1 << {fine}) - 64'd1;")
        now = at
    lines += ["      #4000000 $finish;", "   end", "endmodule"]
    tb = tmp_path / "tb.v"
    tb.write_text("\n".join(lines) + "\n")
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(SOURCE), str(tb)],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    return [float(line) for line in out.splitlines() if line.strip().replace(".", "").isdigit()]


def test_behavioural_period_follows_the_model(tmp_path):
    edges = icarus_periods(tmp_path, [(100000, 1, 36, 32)])
    assert edges[0] == pytest.approx(130000, abs=1)
    periods = [b - a for a, b in zip(edges, edges[1:])]
    # fine bits count as a thermometer: 32 set bits, not the value 2^32 - 1
    assert periods[3] == pytest.approx(MODEL.period(36, 32) * 1e15, abs=1.5)
    assert (edges[-1] - edges[3]) / (len(edges) - 4) == pytest.approx(MODEL.period(36, 32) * 1e15, abs=0.1)


def test_code_change_applies_from_the_next_edge(tmp_path):
    edges = icarus_periods(tmp_path, [(100000, 1, 0, 0), (1000000, 1, 127, 64)])
    periods = [b - a for a, b in zip(edges, edges[1:])]
    assert periods[0] == pytest.approx(MODEL.period(0, 0) * 1e15, abs=1.5)
    assert periods[-1] == pytest.approx(MODEL.period(127, 64) * 1e15, abs=1.5)
    assert periods[-1] > 3 * periods[0]


def test_enable_low_stops_and_restarts(tmp_path):
    edges = icarus_periods(tmp_path, [(100000, 1, 0, 0), (1000000, 0, 0, 0), (2000000, 1, 0, 0)])
    assert not any(1000000 < e < 2000000 for e in edges)
    restart = [e for e in edges if e > 2000000]
    assert restart[0] == pytest.approx(2030000, abs=1)


def typical_header(folder):
    header = folder / "header.sp"
    header.write_text(
        f".include {PDK / 'models' / 'ngspice' / '7nm_TT.pm'}\n"
        ".option seed=1 method=trap\n.temp 25\n"
        f".param vdd={VDD}\n.param rscale=1.0\n.param cscale=1.0\n.param sigma_vth=0.015\n"
        f".include {ROOT / 'cells' / 'wires.sp'}\n")
    netlist = folder / "cells.sp"
    netlist.write_text((ROOT / "cells" / "dco.sp").read_text())
    return header, netlist


def cosim_period(folder, vvp, fit, coarse, fine):
    """Frequency of the behavioural DCO in ngspice d_cosim, codes from an XSPICE digital source."""
    names = ["en"] + [f"c{k}" for k in range(7)] + [f"f{k}" for k in range(64)]
    level = {"en": 1}
    level.update({f"c{k}": (coarse >> k) & 1 for k in range(7)})
    level.update({f"f{k}": int(k < fine) for k in range(64)})
    # d_source reads times with a unit suffix; plain exponents are dropped
    row = " ".join(f"{level[n]}s" for n in names)
    (folder / "codes.txt").write_text(f"0.0 {row.replace('1s', '0s', 1)}\n0.1n {row}\n")
    lines = [
        "akeclk behavioural dco",
        ".model codes d_source(input_file=\"codes.txt\")",
        f"acodes [{' '.join(names)}] codes",
        *d.cosim_lines(vvp, fit, "en", names[1:8], names[8:], "out"),
        "Cload out 0 2f",
        ".tran 0.5p 4n",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "wrdata behav.txt v(out)",
        ".endc",
        ".end",
    ]
    (folder / "behav.sp").write_text("\n".join(lines) + "\n")
    if (folder / "behav.txt").exists():
        (folder / "behav.txt").unlink()
    with open(folder / "behav.log", "w") as log:
        subprocess.run(["ngspice", "-b", "behav.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       check=True)
    assert not d.FAILURE.search((folder / "behav.log").read_text())
    t, v = d.read_columns(folder / "behav.txt", 1)
    period, _, _ = d.mean_period(t, v, VDD)
    return period


# The transistor side of the comparison is the tt fit that the dco and loop benches make themselves. It is
# recorded here, and one fresh transistor run at the slow end checks that the record still matches the cell.
RECORD = ROOT / "tests" / "cases" / "dco_behav_tt.json"
CHECK_CODE = (100, 50)


def record_codes(fit):
    return [tuple(fit.target_codes), fit.model.codes_for(6.25e9), CHECK_CODE]


def check_period(fit, header, netlist, folder):
    """Transistor period at CHECK_CODE, its run sized from the fitted model so that the deck is repeatable."""
    runner = d.Runner(header, netlist, folder)
    return d.measure_code(runner.header, runner.netlist, runner.work, runner.osdi, *CHECK_CODE, runner.vdd,
                          fit.model.period(*CHECK_CODE)).period


def write_record(folder):
    header, netlist = typical_header(folder)
    fit = d.fit_corner(header, netlist, folder / "fit")
    runner = d.Runner(header, netlist, folder / "fit")
    runner.runs = dict(fit.runs)
    periods = [[*code, runner.measure(*code).period] for code in record_codes(fit)[:-1]]
    periods.append([*CHECK_CODE, check_period(fit, header, netlist, folder / "check")])
    model = fit.model
    values = {
        "generator": "python3 tests/test_dco_behav.py --write (model/dco_fit.py at tt on cells/dco.sp, transistors)",
        "model": {"t0": model.t0, "tau": list(model.tau), "tau_fine": model.tau_fine, "hidden": model.hidden,
                  "beta": model.beta},
        "vdd": fit.vdd, "rise": fit.rise, "fall": fit.fall, "start": fit.start, "target_hz": fit.target_hz,
        "target_codes": list(fit.target_codes), "kdco": fit.kdco,
        "transistor_periods": periods,
    }
    RECORD.write_text(json.dumps(values, indent=1) + "\n")


def recorded_fit():
    values = json.loads(RECORD.read_text())
    model = d.PeriodModel(**{**values["model"], "tau": tuple(values["model"]["tau"])})
    fit = d.DcoFit(model=model, vdd=values["vdd"], rise=values["rise"], fall=values["fall"], start=values["start"],
                   target_hz=values["target_hz"], target_codes=tuple(values["target_codes"]), kdco=values["kdco"])
    periods = {(coarse, fine): period for coarse, fine, period in values["transistor_periods"]}
    return fit, periods


@pytest.mark.slow
def test_behavioural_dco_matches_the_transistors_at_tt(tmp_path):
    fit, periods = recorded_fit()
    assert list(periods) == record_codes(fit)

    header, netlist = typical_header(tmp_path)
    fresh = check_period(fit, header, netlist, tmp_path / "check")
    assert fresh == pytest.approx(periods[CHECK_CODE], rel=1e-6), "cells/dco.sp moved: rerun with --write"

    vvp = d.compile_behaviour(fit, tmp_path)
    for (coarse, fine), transistor in periods.items():
        behavioural = cosim_period(tmp_path, vvp, fit, coarse, fine)
        assert behavioural == pytest.approx(transistor, rel=5e-3), (coarse, fine)


if __name__ == "__main__":
    if sys.argv[1:] == ["--write"]:
        with tempfile.TemporaryDirectory() as folder:
            write_record(Path(folder))
    else:
        pytest.main([__file__])
