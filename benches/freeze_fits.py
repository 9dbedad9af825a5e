#!/usr/bin/env python3
"""Freeze one corner's DCO and TDC fits, from a loop bench run or from a frozen file, for the logic bench."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from logic_cases import SAMPLER_SKEW_S  # noqa: E402
from model import blocks, dco_fit  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "akeclk.sim.loop" / "spec" / "loop" / "tt"
DEFAULT_OUT = ROOT / "tests" / "cases" / "logic_fits_tt.toml"
CODE_FILE = re.compile(r"^dco_c(\d+)_f(\d+)\.txt$")

# Sampler decision in taps after tap 0, as the logic's offset finder read it on transistors at 6.5 GHz (Phase
# sweep, results with DECODE at its reset value). The bench's sampler decides a fixed 10 ps after REF, which
# with the TDC fit's t0 lands 0 to 2 taps after tap 0, so the frozen offset_s is moved to land it here instead.
SAMPLER_TAPS = {"tt": -3, "ss": -2, "ff": -3}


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


def from_run(run):
    """(vdd, DCO model, worst fit error, table, TDC step, TDC t0) from a loop bench's corner folder."""
    run = Path(run)
    vdd = dco_fit.header_vdd(run / "header.spice")
    table = period_table(run / "fits" / "dco", vdd)
    model = dco_fit.fit_period_model(table)
    worst = float(max(abs(e) for e in dco_fit.fit_errors(model, table).values()))
    step, t0 = blocks.read_tdc(run / "fits" / "tdc" / "tdc_step.raw")
    model = dco_fit.PeriodModel(float(model.t0), tuple(float(v) for v in model.tau), float(model.tau_fine),
                                float(model.hidden), float(model.beta))
    return vdd, model, worst, table, step, t0


# comment lines that freeze() writes itself, left out when a frozen file is read back
OWN_LINES = ("# Re-frozen by benches/freeze_fits.py", "# offset_s is not the TDC fit's t0")


def from_frozen(path):
    """The fits, the corner and the opening comment lines of a frozen file.

    The TDC fit's t0 is t0_fit_s, or offset_s in a file frozen before offset_s was moved off it.
    """
    text = Path(path).read_text()
    data = tomllib.loads(text)
    dco, tdc = data["dco"], data["tdc"]
    model = dco_fit.PeriodModel(dco["t0_s"], tuple(dco["tau_s"]), dco["tau_fine_s"], dco["hidden_s"],
                                dco["beta_per_s"])
    table = [(int(c), int(n), float(p)) for c, n, p in dco["table"]]
    fits = (data["vdd"], model, dco["worst_fit_error"], table, tdc["step_s"], tdc.get("t0_fit_s", tdc["offset_s"]))
    history = []
    for line in text.splitlines():
        if not line.startswith("#"):
            break
        if not line.startswith(OWN_LINES):
            history.append(line)
    return fits, data["corner"], history


def freeze(fits, corner, header, sampler_taps=None):
    """The frozen file's text. With sampler_taps, offset_s puts the bench's sampler that many taps after tap 0."""
    vdd, model, worst, table, step, t0 = fits
    lines = list(header)
    if sampler_taps is None:
        offset = t0
    else:
        offset = sampler_taps * step - SAMPLER_SKEW_S
        lines.append(f"# offset_s is not the TDC fit's t0, which is kept as t0_fit_s. It puts the bench's sampler, "
                     f"{SAMPLER_SKEW_S * 1e12:g} ps after REF, at {sampler_taps:+d} taps from tap 0, where the "
                     f"logic's offset finder placed the sampler on transistors at {corner}.")
    lines += [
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
    lines += ["]", "", "[tdc]", f"step_s = {step!r}", f"offset_s = {offset!r}"]
    if sampler_taps is not None:
        lines.append(f"t0_fit_s = {t0!r}")
    return "\n".join(lines + [""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--run", default=str(DEFAULT_RUN), help="a loop bench's corner folder")
    source.add_argument("--fits", help="a frozen file to freeze again, keeping its DCO and TDC fits")
    parser.add_argument("--corner", default="tt", help="the run's corner (a frozen file names its own)")
    parser.add_argument("--label", default="the fits of the tt loop bench run "
                        "(signoff sim signoff/akeclk.toml loop --corner tt), "
                        "build/signoff/akeclk.sim.loop/spec/loop/tt/fits")
    taps = parser.add_mutually_exclusive_group()
    taps.add_argument("--sampler-taps", type=int,
                      help="the sampler's decision in taps after tap 0 (default: the transistors' at the corner)")
    taps.add_argument("--fit-t0", action="store_true", help="leave offset_s at the TDC fit's t0")
    parser.add_argument("--out", help=f"the file to write (default: the --fits file, or {DEFAULT_OUT.name})")
    args = parser.parse_args(argv)

    if args.fits:
        fits, corner, header = from_frozen(args.fits)
        header.append(f"# Re-frozen by benches/freeze_fits.py --fits {args.fits}, which keeps its fits and the "
                      "lines above, which call the TDC fit's t0 offset_s.")
    else:
        fits, corner = from_run(args.run), args.corner
        header = [f"# Made by benches/freeze_fits.py from {args.label}."]
    if args.fit_t0:
        sampler_taps = None
    elif args.sampler_taps is not None:
        sampler_taps = args.sampler_taps
    elif corner in SAMPLER_TAPS:
        sampler_taps = SAMPLER_TAPS[corner]
    else:
        raise dco_fit.DcoFitError(f"no sampler offset known at corner {corner}: give --sampler-taps or --fit-t0")

    out = args.out or args.fits or DEFAULT_OUT
    Path(out).write_text(freeze(fits, corner, header, sampler_taps))
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main()
    except (dco_fit.DcoFitError, blocks.BlocksError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"freeze_fits failed: {error}", file=sys.stderr)
        sys.exit(1)
