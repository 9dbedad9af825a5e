#!/usr/bin/env python3
"""Freeze one corner's DCO and TDC fits from a loop bench run into a file the logic bench reads."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, dco_fit  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "akeclk.sim.loop" / "spec" / "loop" / "tt"
DEFAULT_OUT = ROOT / "tests" / "cases" / "logic_fits_tt.toml"
CODE_FILE = re.compile(r"^dco_c(\d+)_f(\d+)\.txt$")


def period_table(folder, vdd):
    """(coarse, fine, period) of every DCO run kept in the folder."""
    table = []
    for path in sorted(Path(folder).glob("dco_c*_f*.txt")):
        match = CODE_FILE.match(path.name)
        if not match:
            continue
        t, out, _, _ = dco_fit.read_columns(path, 3)
        period, _, _ = dco_fit.mean_period(t, out, vdd)
        table.append((int(match.group(1)), int(match.group(2)), float(period)))
    if not table:
        raise dco_fit.DcoFitError(f"no DCO runs in {folder}")
    return sorted(table)


def freeze(run, corner, label):
    run = Path(run)
    vdd = dco_fit.header_vdd(run / "header.spice")
    table = period_table(run / "fits" / "dco", vdd)
    model = dco_fit.fit_period_model(table)
    worst = float(max(abs(e) for e in dco_fit.fit_errors(model, table).values()))
    step, offset = blocks.read_tdc(run / "fits" / "tdc" / "tdc_step.raw")
    model = dco_fit.PeriodModel(float(model.t0), tuple(float(v) for v in model.tau), float(model.tau_fine),
                                float(model.hidden), float(model.beta))
    lines = [
        f"# Made by benches/freeze_fits.py from {label}.",
        f'corner = "{corner}"',
        f"vdd = {vdd!r}",
        "",
        "[dco]",
        f"t0_s = {model.t0!r}",
        "tau_s = [" + ", ".join(repr(v) for v in model.tau) + "]",
        f"tau_fine_s = {model.tau_fine!r}",
        f"hidden_s = {model.hidden!r}",
        f"beta_per_s = {model.beta!r}",
        f"worst_fit_error = {worst!r}",
        "# measured (coarse, fine, period in s)",
        "table = [",
    ]
    lines += [f"    [{c}, {n}, {p!r}]," for c, n, p in table]
    lines += ["]", "", "[tdc]", f"step_s = {step!r}", f"offset_s = {offset!r}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(DEFAULT_RUN), help="a loop bench's corner folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--label", default="the fits of the tt loop bench run "
                        "(signoff sim signoff/akeclk.toml loop --corner tt), "
                        "build/signoff/akeclk.sim.loop/spec/loop/tt/fits")
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    args = parser.parse_args(argv)
    text = freeze(args.run, args.corner, args.label)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (dco_fit.DcoFitError, blocks.BlocksError, OSError) as error:
        print(f"freeze_fits failed: {error}", file=sys.stderr)
        sys.exit(1)
