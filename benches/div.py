#!/usr/bin/env python3
"""akeclk div bench: divider and sampler on transistors against model/divider.py."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import divider, measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402
import cpu_budget  # noqa: E402
import div_measure as dm  # noqa: E402

# Highest frequency the band search can visit at each corner (DCO with every code at 0).
# These are the DCO's targets; raise them if its bench measures more.
SEARCH_MAX_HZ = {"tt": 9.5e9, "ss": 7.0e9, "ff": 12.0e9}
TEST_HZ = (4.5e9, 6.5e9)
POWER_HZ = 6.25e9
SPEED_STEPS = (1.0, 1.15, 1.3, 1.5)
REF_PERIOD = 1.6e-9
REF_STEP = 0.137
# decision sweep: REF moves 1.5 ps a reference, from 13.5 ps ahead of a DCO edge to 13.5 ps after it
# (source timing); every decision found so far lies within 6 ps of the edge
SWEEP_REF_PERIOD = 0.8e-9
SWEEP_STEP = 1.5e-12
SWEEP_LEAD = 13.5e-12
SWEEP_REFS = 19
# sampler words must stand from REF + READY to the next REF
READY = 0.7e-9
RESET_EDGES = 6
# time steps a DCO period, at most; ngspice refines at the edges itself
MAX_STEPS = 40
# The loop decks' charge tolerance, except at ff, where a deck of the divider and sampler stopped on the
# first DCO edge with 'Timestep too small' at 1e-16 and 3e-16 (notes: Div bench: "Timestep too small" on
# the first DCO edge; Phase sweep: the ff sampler run stopped at the first DCO edge).
CHGTOL = {"tt": 3e-16, "ss": 3e-16, "ff": 1e-17}
# The decision sweeps keep 1e-17 at every corner. At 3e-16 both tt decision points moved by one sweep step
# (CKR_r from -4.1 to -5.4 ps, CKR_f from 1.3 to -0.2 ps), because the flops there sit close to balance.
SWEEP_CHGTOL = 1e-17

CURRENTS = ["i(vdiv)", "i(vsmp)", "i(vmin)", "i(vmsd)", "i(vmrf)"]
WAVES = ["dco", "rst_n", "ref", "c1", "c2", "out", "g0", "g1", "g2"] + \
    [f"div_r{i}" for i in range(5)] + [f"div_f{i}" for i in range(5)] + ["xsmp.r1n", "xsmp.f1n"]


def functional_words(top=False):
    """MASH 1-1 at 20.625, then the ratios 16, 17, 28 and 31, as p words.

    At the highest search frequency the run goes on through the speed words, so that it is also the
    speed search's first step.
    """
    ratios = dm.mash_ratios(20, 0.625, 6)
    ratios += [16, 17, 28, 31]
    words = [r - divider.RATIO_MIN for r in ratios]
    if top:
        speed = speed_words()
        assert words[-1] == speed[0]
        words += speed[1:]
    return words


def speed_words():
    # every cell swallows, none does, each alone against the rest; six boundaries after the
    # release take every count bit up and down
    return [15, 0, 14, 1, 0, 0]


class Stimulus:
    """Clock, reset and p drive for one run, laid out on the model's edge grid."""

    def __init__(self, frequency, words, ref_period, stop_cycles=None, sweep=None):
        self.period = 1.0 / frequency
        self.first = 3 * self.period
        self.words = words
        self.release = RESET_EDGES
        run = divider.simulate(words, 40 * len(words) + RESET_EDGES, release=self.release)
        cycles = len(words) if stop_cycles is None else stop_cycles
        self.edges = run.boundaries[min(cycles, len(run.boundaries) - 1)] + 3
        self.changes = dm.p_changes(run, words)
        # REF moves 0.137 of a DCO period from one edge to the next, so successive
        # references visit every position within the period
        self.ref_period = (round(ref_period / self.period) + REF_STEP) * self.period
        self.ref_delay = self.first + 2.3 * self.period
        if sweep is not None:
            # REF starts SWEEP_LEAD ahead of a rising (sweep = 0) or falling (0.5) edge and
            # steps later by SWEEP_STEP each reference; the run ends once the last one's words stand
            self.ref_period = round(ref_period / self.period) * self.period + SWEEP_STEP
            self.ref_delay = self.edge_time(2 * RESET_EDGES + sweep) - SWEEP_LEAD
            last = self.ref_delay + (SWEEP_REFS - 1) * self.ref_period + READY
            self.edges = int(np.ceil((last - self.first) / self.period)) + 2
        self.stop = self.first + (self.edges + 1) * self.period

    def edge_time(self, edge):
        return self.first + edge * self.period

    def release_time(self):
        # the driver puts rst_n on the pin near rising edge `release`, half a period
        # ahead of the falling edge that the synchroniser takes it on
        return self.edge_time(self.release) - self.period / 8

    def p_waves(self, vdd):
        """PWL points of each p bit, inverted for the driving inverter."""
        rise = min(15e-12, self.period / 6)
        bits = []
        for i in range(4):
            level = (self.words[0] >> i) & 1
            points = [(0.0, level)]
            for edge, word in self.changes:
                new = (word >> i) & 1
                if new != level:
                    at = self.edge_time(edge) + self.period / 2
                    points += [(at, level), (at + rise, new)]
                    level = new
            bits.append(" ".join(f"{t:.6e} {vdd * (1 - b):.4f}" for t, b in points))
        return bits


def deck(stim, header, netlist, data_file, vdd, chgtol):
    period = stim.period
    rise = min(20e-12, 0.2 * period)
    release = stim.release_time()
    lines = [
        "akeclk div bench run",
        f".include {header}",
        f".include {netlist}",
        "* TSPC nodes float at DC; a 10 Gohm shunt gives the operating point without loading them.",
        "* The default charge tolerance (1e-14 C) is far above these sub-fF nodes; with it the first",
        "* DCO edge at ff aborts with a time step of 1e-23 s.",
        f".option rshunt=1e10 chgtol={chgtol:.0e}",
        "Vdd vdd 0 {vdd}",
        "Vdiv vdiv 0 {vdd}",
        "Vsmp vsmp 0 {vdd}",
        "* DCO stand-in: the ring's output buffer, its gate driven by a pulse",
        f"Vck cks 0 pulse({vdd:.4f} 0 {stim.first - rise / 2:.6e} {rise:.4e} {rise:.4e}"
        f" {period / 2 - rise:.6e} {period:.6e})",
        "Nckn dco cks 0 0 nmos_rvt l=20n nfin=4",
        "Nckp dco cks vdd vdd pmos_rvt l=20n nfin=4",
        "* reset and p from logic-like drivers",
        f"Vrs rss 0 pwl(0 {vdd:.4f} {release - 10e-12:.6e} {vdd:.4f} {release + 10e-12:.6e} 0)",
        "Nrsn rst_n rss 0 0 nmos_rvt l=20n nfin=2",
        "Nrsp rst_n rss vdd vdd pmos_rvt l=20n nfin=2",
    ]
    for i, wave in enumerate(stim.p_waves(vdd)):
        lines += [
            f"Vp{i} ps{i} 0 pwl({wave})",
            f"Np{i}n p{i} ps{i} 0 0 nmos_rvt l=20n nfin=2",
            f"Np{i}p p{i} ps{i} vdd vdd pmos_rvt l=20n nfin=2",
        ]
    lines += [
        f"Vref refs 0 pulse({vdd:.4f} 0 {stim.ref_delay:.6e} 20p 20p {stim.ref_period / 2 - 20e-12:.6e}"
        f" {stim.ref_period:.6e})",
        "Nrfn ref refs 0 0 nmos_rvt l=20n nfin=2",
        "Nrfp ref refs vdd vdd pmos_rvt l=20n nfin=2",
        "* ammeters on the three clock inputs",
        "Vmin dco din 0",
        "Vmsd dco sdco 0",
        "Vmrf ref sref 0",
        "Xdiv vdiv 0 din rst_n p0 p1 p2 p3 out c1 c2 g0 g1 g2 div",
        "Xsmp vsmp 0 sref sdco c1 c2 g0 g1 g2 div_r0 div_r1 div_r2 div_r3 div_r4"
        " div_f0 div_f1 div_f2 div_f3 div_f4 sampler",
        "* the logic's input pins and their wires",
    ]
    for kind in "rf":
        for i in range(5):
            lines.append(f"Cl{kind}{i} div_{kind}{i} 0 1f")
    lines += [
        "Clout out 0 0.5f",
        f".tran {period / 50:.4e} {stim.stop:.6e} 0 {period / MAX_STEPS:.4e}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata " + data_file + " " + " ".join(f"v({n})" for n in WAVES) + " " + " ".join(CURRENTS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(stim, name, args, chgtol):
    """Run one deck; returns time, waves and the run's CPU seconds."""
    work = Path(args.dir)
    deck_file = work / f"{name}.sp"
    data_file = work / f"{name}.txt"
    log_file = work / f"{name}.log"
    if data_file.exists():
        data_file.unlink()
    deck_file.write_text(deck(stim, args.header, args.netlist, data_file.name, args.vdd, chgtol))
    with open(log_file, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_file.name], cwd=work, stdout=log,
                                   stderr=subprocess.STDOUT)
        # wait4 on this child alone, so that runs going in parallel each get their own CPU
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    measure.check_log(log_file)
    if process.returncode != 0:
        raise MeasureError(f"ngspice exited with {process.returncode} on {deck_file}")
    names = [f"v({n})" for n in WAVES] + CURRENTS
    data = measure.read_wrdata(data_file, names)
    # ngspice repeats the time point of a breakpoint; keep the later copy
    t = data["scale"]
    keep = np.append(np.diff(t) > 0, True)
    waves = {n: data[f"v({n})"][keep] for n in WAVES}
    for name in CURRENTS:
        waves[name] = data[name][keep]
    return t[keep], waves, usage.ru_utime + usage.ru_stime


def check_run(stim, t, waves, vdd):
    """wrong periods, state mismatches, sample errors and words checked for one run."""
    level = vdd / 2
    rising = dm.rising_edges(t, waves["dco"], level)
    falling = measure.crossings(t, waves["dco"], level, "falling")
    rst_rise = measure.crossings(t, waves["rst_n"], level, "rising")
    if rst_rise.size != 1:
        raise MeasureError(f"rst_n rises {rst_rise.size} times")
    release = dm.release_edge(rising, falling, rst_rise[0], stim.period / 8)
    if release != stim.release:
        raise MeasureError(f"reset released on edge {release}, planned {stim.release}")
    run = divider.simulate(stim.words, len(rising) + 1, release=release)
    states = dm.divider_states(t, waves, rising, level)
    out_rises = measure.crossings(t, waves["out"], level, "rising")
    found = dm.boundaries(rising, out_rises)
    wrong = dm.wrong_periods(run.boundaries, found, release - 2, len(states) - 1)
    mismatches = dm.state_mismatches(run, states, release - 2)
    ref_rises = measure.crossings(t, waves["ref"], level, "rising")
    expected = dm.expected_words(run, rising, falling, ref_rises, stim.period)
    expected = [e for e in expected if e[0] + READY < t[-1]]
    errors = dm.sample_errors(t, waves, expected, ref_rises, level, ready=READY)
    return wrong, mismatches, errors, len(expected)


def power(t, current, vdd, start):
    keep = t >= start
    if np.count_nonzero(keep) < 10:
        raise MeasureError("too few points for the power average")
    return -1e3 * vdd * np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0])


class Run:
    """One transient of the bench and what to take from it."""

    def __init__(self, name, kind, stim, factor=None, sweep=None):
        self.name = name
        self.kind = kind
        self.stim = stim
        self.factor = factor
        self.sweep = sweep


def execute(run, args):
    """Simulate and judge one run; returns its checks, figures and cost."""
    chgtol = SWEEP_CHGTOL if run.kind == "sweep" else CHGTOL[args.corner]
    t, waves, cpu = simulate(run.stim, run.name, args, chgtol)
    result = {"check": check_run(run.stim, t, waves, args.vdd), "points": len(t), "cpu": cpu, "lines": []}
    level = args.vdd / 2

    if run.kind == "sweep":
        # where each CKR's first flop decides, as REF's lead over the DCO edge at the pins
        kind, flop, sense = run.sweep
        edges = measure.crossings(t, waves["dco"], level, sense)
        refs = measure.crossings(t, waves["ref"], level, "rising")
        falls = measure.crossings(t, waves[flop], level, "falling")
        lead = dm.decision_lead(dm.late_resolutions(refs, edges, falls, run.stim.period))
        result["lines"].append(f"ckr_{kind}_lead_ps = {lead * 1e12:.1f}")

    if run.kind == "power":
        stim = run.stim
        wrong, mismatches, errors, _ = result["check"]
        if wrong or mismatches or errors:
            raise MeasureError(f"power run counts wrong: {wrong} {mismatches} {errors}")
        # from the second cycle after the release to the end, which holds two REF edges
        start = stim.edge_time(stim.release + divider.ratio(9))
        div_mw = power(t, waves["i(vdiv)"], args.vdd, start)
        smp_mw = power(t, waves["i(vsmp)"], args.vdd, start)
        result["lines"] += [f"div_power_mw = {div_mw:.4f}", f"sampler_power_mw = {smp_mw:.4f}",
                            f"power_mw = {div_mw + smp_mw:.4f}"]

        # switched capacitance of the clock inputs, from the charge of each rising edge
        window = stim.period / 4
        pins = (("div_in_cap_ff", "dco", "i(vmin)"), ("sampler_dco_cap_ff", "dco", "i(vmsd)"),
                ("sampler_ref_cap_ff", "ref", "i(vmrf)"))
        keep = t > start
        for figure, net, current in pins:
            farad = dm.input_capacitance(t[keep], waves[net][keep], waves[current][keep],
                                         level, args.vdd, window)
            result["lines"].append(f"{figure} = {farad * 1e15:.3f}")
    return result


def next_speed_step(known, planned):
    """Next speed step to run, given the steps judged so far (factor -> counted right).

    The steps above the first go down from the top and stop at the first that counts right. This takes
    it as given that a divider which counts right at one frequency also does at every lower one.
    """
    for factor in SPEED_STEPS[:0:-1]:
        if factor not in known:
            return None if factor in planned else factor
        if known[factor]:
            return None
    return None


def speed_margin(known):
    if not known[SPEED_STEPS[0]]:
        return 0.0
    for factor in SPEED_STEPS[:0:-1]:
        if known.get(factor):
            return factor
    return SPEED_STEPS[0]


def speed_run(top, factor):
    return Run(f"speed_{factor:.2f}", "speed", Stimulus(top * factor, speed_words(), REF_PERIOD), factor=factor)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--only", choices=["functional", "sweep", "speed", "power"])
    parser.add_argument("--frequency", type=float, action="append",
                        help="functional runs at these frequencies (Hz) only")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args()
    for key in ("corner", "vdd", "header", "netlist"):
        if getattr(args, key) in (None, ""):
            parser.error(f"--{key} (or its SIGNOFF_ variable) is required")
    args.vdd = float(args.vdd)
    if args.corner not in SEARCH_MAX_HZ:
        parser.error(f"no search range for corner {args.corner}")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    top = SEARCH_MAX_HZ[args.corner]
    functional = args.only in (None, "functional")
    speed = args.only in (None, "speed")

    # plan, longest runs first so that the last two end together
    runs = []
    frequencies = (args.frequency or [top, *TEST_HZ]) if functional else []
    for frequency in frequencies:
        words = functional_words(top=frequency == top)
        runs.append(Run(f"func_{frequency / 1e9:.2f}", "functional", Stimulus(frequency, words, REF_PERIOD),
                        factor=SPEED_STEPS[0] if frequency == top else None))
    if speed:
        if top not in frequencies:
            runs.insert(0, Run(f"speed_{SPEED_STEPS[0]:.2f}", "speed",
                               Stimulus(top, functional_words(top=True), REF_PERIOD), factor=SPEED_STEPS[0]))
        runs.insert(1, speed_run(top, SPEED_STEPS[-1]))
    if args.only in (None, "sweep"):
        cycles = int(np.ceil(SWEEP_REFS * SWEEP_REF_PERIOD * POWER_HZ / divider.ratio(9))) + 1
        for kind, sweep, flop, sense in (("r", 0.0, "xsmp.r1n", "rising"), ("f", 0.5, "xsmp.f1n", "falling")):
            stim = Stimulus(POWER_HZ, [9] * (cycles + 1), SWEEP_REF_PERIOD, stop_cycles=cycles, sweep=sweep)
            runs.append(Run(f"sweep_{kind}", "sweep", stim, sweep=(kind, flop, sense)))
    if args.only in (None, "power"):
        runs.append(Run("power", "power", Stimulus(POWER_HZ, [9] * 4, 4e-9, stop_cycles=3)))

    # run, with each speed step planned as soon as the step above it has failed
    done = {}
    known = {}
    planned = {run.factor for run in runs if run.factor is not None}
    pending = list(runs)
    with ThreadPoolExecutor(args.jobs) as pool:
        running = {}
        while pending or running:
            while pending and len(running) < args.jobs:
                run = pending.pop(0)
                running[pool.submit(execute, run, args)] = run
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                run = running.pop(future)
                try:
                    done[run.name] = (run, future.result())
                except Exception:
                    pending.clear()
                    raise
                if speed and run.factor is not None:
                    wrong, mismatches = done[run.name][1]["check"][:2]
                    known[run.factor] = not (wrong or mismatches)
                    factor = next_speed_step(known, planned)
                    if factor is not None:
                        planned.add(factor)
                        new = speed_run(top, factor)
                        runs.append(new)
                        pending.insert(0, new)

    # report in a fixed order
    for run in runs:
        _, result = done[run.name]
        print(f"# {run.name}: {1 / run.stim.period / 1e9:.2f} GHz, {run.stim.stop * 1e9:.1f} ns,"
              f" {result['points']} time points, {result['cpu']:.0f} CPU-s")
    totals = np.zeros(4, dtype=int)
    for run in runs:
        _, result = done[run.name]
        wrong, mismatches, errors, checks = result["check"]
        if run.kind in ("functional", "sweep"):
            totals += result["check"]
            print(f"# {run.name}: wrong {wrong}, mismatches {mismatches}, word errors {errors} of {checks}")
        for line in result["lines"]:
            print(line)
    if args.only in (None, "functional", "sweep"):
        print(f"wrong_periods = {totals[0]}")
        print(f"state_mismatches = {totals[1]}")
        print(f"sample_errors = {totals[2]}")
        print(f"sample_checks = {totals[3]}")

    if speed:
        for run in sorted((r for r in runs if r.factor is not None), key=lambda r: r.factor):
            wrong, mismatches = done[run.name][1]["check"][:2]
            print(f"# speed step {run.factor:.2f} ({run.name}, {top * run.factor / 1e9:.2f} GHz):"
                  f" wrong {wrong}, mismatches {mismatches}")
        print(f"speed_margin = {speed_margin(known):.2f}")

    cpu_budget.report("div")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        sys.exit(1)
