#!/usr/bin/env python3
"""akeclk tdc bench: step, range, offset, like-pair share, settling and power on transistors."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cpu_budget  # noqa: E402
import tdc_measure as tm  # noqa: E402

DCO_HZ = 5.15625e9
LIKE_PAIR_HZ = 4.5e9
REF_HZ = 250e6
CAPTURES = 3
FILL = 1.0e-9             # the line fills before the first capture
REF_HIGH = 0.3e-9
REF_LOW = 1.0e-9          # the line refills under reset-state loads before each capture
READ_AFTER = 0.7e-9       # q is specified stable from here
IDLE_PERIODS = 2
EDGE = 15e-12
REF_EDGE = 20e-12
SOURCE_OHMS = 1000
Q_LOAD = 0.56e-15         # D pin of the kit's DFFHQNx1 capture flop (its Liberty); a gate, so not scaled
TOP_REST = {"vdd": 1, "en": 1, "dco": 0, "dsrc": 0, "ref": 0, "rsrc": 0}


def ref_times(period):
    """REF edges a whole number of DCO periods plus 0.37 of one apart, so the three words put
    their boundaries at spread positions along the line and across each tap."""
    spacing = (np.ceil((REF_HIGH + REF_LOW) / period) + 0.37) * period
    return [FILL + n * spacing for n in range(CAPTURES)]


def deck(header, netlist, vdd, data_name, max_step, flops, cell_lines):
    period = 1 / DCO_HZ
    refs = ref_times(period)
    points = ["0 0"]
    for t in refs:
        points += [f"{t - REF_EDGE / 2:.6e} 0", f"{t + REF_EDGE / 2:.6e} {vdd}",
                   f"{t + REF_HIGH - REF_EDGE / 2:.6e} {vdd}", f"{t + REF_HIGH + REF_EDGE / 2:.6e} 0"]
    stop = refs[-1] + REF_HIGH + 0.1e-9 + (IDLE_PERIODS + 2) * period
    q = " ".join(f"q{i}" for i in range(tm.TAPS))
    loads = "\n".join(f"Cq{i} q{i} 0 {Q_LOAD:.3e}" for i in range(tm.TAPS))
    saves = " ".join(f"v(q{i})" for i in range(tm.TAPS))
    return f"""akeclk tdc bench
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* DCO buffer and REF buffer as sources behind 1 kohm with real edges
Vd dsrc 0 pulse(0 {vdd} 20p {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
Rd dsrc dco {SOURCE_OHMS}
Vr rsrc 0 pwl({' '.join(points)})
Rr rsrc ref {SOURCE_OHMS}
Xtdc vdd 0 en dco ref {q} tdc
{loads}
{tm.rest_state(flops, vdd, lambda name: f"xtdc.{name.lower()}.", cell_lines, TOP_REST)}
.tran 0.5p {stop:.6e} 0 {max_step:.3e} uic
.control
run
wrdata {data_name} v(dco) v(ref) i(Vdd) i(Vr) i(Vd) {saves}
.endc
.end
"""


def measure(t, waves, vdd):
    level = vdd / 2
    dco, ref, i_vdd, i_ref, i_dco = waves[:5]
    q = waves[5:]
    period = 1 / DCO_HZ
    # the pins settle in the first femtoseconds of a uic start
    settled = lambda times: times[times > 0.1e-9]
    rises = settled(tm.crossings(t, dco, level, "rising"))
    falls = settled(tm.crossings(t, dco, level, "falling"))
    ref_rises = settled(tm.crossings(t, ref, level, "rising"))
    if ref_rises.size != CAPTURES:
        raise tm.TdcError(f"{ref_rises.size} REF edges at the pin, expected {CAPTURES}")

    words = tm.capture_words(t, q, ref_rises, READ_AFTER, level)
    captures = list(zip(ref_rises, words))
    fit = tm.fit_line(captures, rises, falls, period)
    if fit["worst_residual"] > fit["step"]:
        raise tm.TdcError(f"a word boundary lies {fit['worst_residual'] * 1e12:.1f} ps off the fitted "
                          f"line, more than a step")
    # Edges that entered the line while the flops evaluated travel slower, so every edge in a
    # captured word must have entered while REF was low, as it does at 250 MHz.
    reach = max(fit["t0_rise"], fit["t0_fall"]) + (tm.TAPS - 1) * fit["step"]
    if reach > min(FILL, REF_LOW) - 50e-12:
        raise tm.TdcError(f"the line reaches back {reach * 1e9:.2f} ns, more than this bench's REF low time")
    gross = tm.gross_errors(captures, fit, rises, falls)

    settle = 0.0
    for n, edge in enumerate(ref_rises):
        until = ref_rises[n + 1] if n + 1 < len(ref_rises) else t[-1]
        settle = max(settle, tm.settle_time(t, q, edge, until, level))
        after = tm.capture_words(t, q, [edge], until - edge - 1e-12, level)[0]
        if n + 1 < len(ref_rises) and not np.array_equal(after, words[n]):
            raise tm.TdcError(f"the word of capture {n} changes after {READ_AFTER * 1e9:.1f} ns")

    high = float(np.median(falls[falls > rises[0]][:3] - rises[:3]))
    share = tm.like_pair_share(fit["t0_rise"], fit["t0_fall"], fit["step"], 1 / LIKE_PAIR_HZ,
                               high=high * DCO_HZ / LIKE_PAIR_HZ)

    # power: idle line at DCO_HZ plus the energy of each REF cycle at REF_HZ
    idle_start = ref_rises[-1] + REF_HIGH + 0.1e-9
    idle_stop = idle_start + IDLE_PERIODS * period
    if idle_stop > t[-1]:
        raise tm.TdcError("the run ends inside the idle window")
    p_idle = -vdd * _mean(t, i_vdd, idle_start, idle_stop)
    energies = []
    for edge in ref_rises:
        start = edge - 20e-12
        stop = start + 4 * period
        energies.append(-vdd * _mean(t, i_vdd, start, stop) * (stop - start) - p_idle * (stop - start))
    power = p_idle + float(np.mean(energies)) * REF_HZ

    # input capacitance from the charge each source gives over its first rising edge
    ref_charge = _mean(t, i_ref, ref_rises[0] - 40e-12, ref_rises[0] + 100e-12) * 140e-12
    first = rises[0]
    dco_charge = _mean(t, i_dco, first - 30e-12, first + 60e-12) * 90e-12

    return {
        "step_ps": fit["step"] * 1e12,
        "range_ps": (tm.TAPS - 1) * fit["step"] * 1e12,
        "t0_ps": fit["t0_rise"] * 1e12,
        "t0_fall_ps": fit["t0_fall"] * 1e12,
        "like_pair_pct": 100 * share,
        "boundaries": fit["boundaries"],
        "fit_residual_ps": fit["worst_residual"] * 1e12,
        "bubble_bits": gross,
        "q_settle_ps": settle * 1e12,
        "power_mw": power * 1e3,
        "idle_power_mw": p_idle * 1e3,
        "ref_energy_fj": float(np.mean(energies)) * 1e15,
        "ref_cin_ff": abs(ref_charge) / vdd * 1e15,
        "dco_cin_ff": abs(dco_charge) / vdd * 1e15,
    }


def _mean(t, v, start, stop):
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (stop - start))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    # 2 ps reads step and range within 2% of 1 ps at every corner and temperature, in half the CPU
    # (note "TDC bench time step")
    parser.add_argument("--max-step", type=float, default=2e-12)
    args = parser.parse_args()
    for key in ("vdd", "header", "netlist"):
        if getattr(args, key) is None:
            parser.error(f"--{key} (or its SIGNOFF_ variable) is required")

    work = Path(args.dir)
    cells = tm.parse_subckts(Path(args.netlist).read_text())
    flops = tm.flop_instances(cells)
    rows = tm.run_ngspice(deck(args.header, args.netlist, args.vdd, "tdc.dat", args.max_step, flops,
                               cells["tdc"][1]), work, "tdc")
    t, waves = tm.read_wrdata(work / "tdc.dat", 5 + tm.TAPS)
    figures = measure(t, waves, args.vdd)
    print(f"method: REF at {CAPTURES} positions against a 5.15625 GHz clock, each word fitted as q[i] "
          f"reading the DCO level at t_REF - t0 - i*step")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"time_points = {rows}")
    cpu_budget.report("tdc")


if __name__ == "__main__":
    try:
        main()
    except (tm.TdcError, OSError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
