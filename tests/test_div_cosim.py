import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import div_fit, measure  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
VDD = 0.7
NETS = ("c1", "c2", "g0", "g1", "g2", "out")
FIT_DRIFT_FS = 1000


def typical_header(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {PDK / 'models' / 'osdi' / 'bsimcmg.osdi'}\n")
    header = folder / "header.sp"
    header.write_text(
        f".include {PDK / 'models' / 'ngspice' / '7nm_TT.pm'}\n"
        ".option seed=1 method=trap\n.temp 25\n"
        f".param vdd={VDD}\n.param rscale=1.0\n.param cscale=1.0\n.param sigma_vth=0.015\n"
        f".include {ROOT / 'cells' / 'wires.sp'}\n")
    netlist = folder / "cells.sp"
    netlist.write_text(f".include {ROOT / 'cells' / 'div.sp'}\n"
                       f".include {ROOT / 'cells' / 'sampler.sp'}\n")
    return header, netlist


# The delay fit is the loop bench's own transistor run. Its delays are recorded here, and the delays fitted
# to the transistor side of this test's deck must still match them.
RECORD = ROOT / "tests" / "cases" / "div_fit_tt.json"


def write_record(folder):
    header, netlist = typical_header(folder)
    delays, _ = div_fit.fit(header, netlist, folder, VDD)
    values = {"generator": "python3 tests/test_div_cosim.py --write (model/div_fit.py at tt on cells/div.sp"
                           " and cells/sampler.sp, transistors)",
              "delays_fs": delays}
    RECORD.write_text(json.dumps(values, indent=1) + "\n")


@pytest.mark.slow
def test_behavioural_divider_runs_beside_the_transistors_at_tt(tmp_path):
    header, netlist = typical_header(tmp_path)
    recorded = json.loads(RECORD.read_text())["delays_fs"]
    vvp = div_fit.compile_behaviour(recorded, tmp_path)

    nodes = {n: n for n in ("in", "rst_n", "p0", "p1", "p2", "p3")}
    nodes.update({n: f"b_{n}" for n in NETS})
    extra = div_fit.cosim_lines(vvp, VDD, nodes)
    text, release = div_fit.fit_deck(header, netlist, VDD, "cosim.txt", extra=extra,
                                     also_save=[f"b_{n}" for n in NETS])
    # The bridges would drop trtol to 1 for the whole deck; at 7, as in the loop decks, the transistors are
    # integrated as in the fit's own run.
    text = text.replace("set num_threads=1\n", "set num_threads=1\nset xtrtol=7\n", 1)
    (tmp_path / "cosim.sp").write_text(text)
    with open(tmp_path / "cosim.log", "w") as log:
        subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=tmp_path, stdout=log,
                       stderr=subprocess.STDOUT, check=True)
    measure.check_log(tmp_path / "cosim.log")
    names = ["v(in)"] + [f"v({n})" for n in NETS] + [f"v(b_{n})" for n in NETS]
    data = measure.read_wrdata(tmp_path / "cosim.txt", names)
    t = data["scale"]
    keep = np.append(np.diff(t) > 0, True)
    t = t[keep]
    level = VDD / 2

    # the transistor half of the deck is the fit's own run, so its delays must be the recorded ones
    waves = {"in": data["v(in)"][keep]}
    waves.update({n: data[f"v({n})"][keep] for n in NETS})
    delays = div_fit.parameters(div_fit.output_delays(t, waves, level, release))
    assert 20e3 < delays["R_C1"] < delays["R_C2"] < 120e3
    assert delays.keys() == recorded.keys()
    for name, value in delays.items():
        assert value == pytest.approx(recorded[name], abs=FIT_DRIFT_FS), f"{name}: rerun with --write"

    edges = measure.crossings(t, data["v(in)"][keep], level, "rising")
    later = edges[edges > release + 100e-12]
    assert later.size > 60

    worst = 0.0
    for net in NETS:
        real = data[f"v({net})"][keep]
        behav = data[f"v(b_{net})"][keep]
        at = np.interp(later[1:], t, real) > level
        assert np.array_equal(at, np.interp(later[1:], t, behav) > level), net
        moves = [np.concatenate([measure.crossings(t, w, level, "rising"),
                                 measure.crossings(t, w, level, "falling")]) for w in (real, behav)]
        moves = [np.sort(m[m > later[0]]) for m in moves]
        assert moves[0].size == moves[1].size > 0, net
        worst = max(worst, float(np.abs(moves[0] - moves[1]).max()))
    # a fixed delay a sense leaves the state-dependent load, about 6 ps at most
    assert worst < 8e-12


if __name__ == "__main__":
    if sys.argv[1:] == ["--write"]:
        with tempfile.TemporaryDirectory() as folder:
            write_record(Path(folder))
    else:
        pytest.main([__file__])
