#!/usr/bin/env python3
"""akeclk tdc_mismatch bench: DNL of every tap under fixed-seed threshold mismatch, before any trim."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cpu_budget  # noqa: E402
import tdc_measure as tm  # noqa: E402

SEEDS = range(1, 17)
KINDS = ("rise", "fall")
FLOP = "tdc_flop"

EDGE = 15e-12
PULSE = 80e-12            # DCO high time of the test pulse, about 6.25 GHz
RISE_AT = 30e-12
START = 10e-12
SOURCE_OHMS = 1000
LINE_STEP = 2e-12
TOP_REST = {"vdd": 1, "en": 1, "dco": 0, "dsrc": 0, "ref": 0, "rsrc": 0}
Q_LOAD = 0.56e-15

CLOCK_AT = 45e-12         # clock crossing in the flop runs
CAL_OFFSETS = np.arange(-12, 25) * 1e-12
COARSE_RUN = 400e-12
BRACKET = (-5e-12, 6e-12)  # bisection range about the nominal flip
HALVINGS = 9
SENSE = 2.0               # single-device shifts of this many sigma give the sensitivities
CHECK_FLOPS = 8           # mismatched flops of the first seed bisected directly
# A flop model error e moves a threshold by e, so a bin's width and its DNL by up to 2e / step. The bench
# fails once that reaches a tenth of the DNL row's 0.5 LSB, so the row can't pass on a poor flop model.
FLOP_MODEL_BOUND_LSB = 0.05


# line and clock run of the whole cell

def line_deck(header, cell_text, vdd, stop, data_name, flops, clocks, cell_lines):
    fall_at = RISE_AT + PULSE
    ref_at = stop - 60e-12
    q = " ".join(f"q{i}" for i in range(tm.TAPS))
    loads = "\n".join(f"Cq{i} q{i} 0 {Q_LOAD:.3e}" for i in range(tm.TAPS))
    saves = " ".join(f"v(xtdc.{flops[i]['inp']}) v(xtdc.{flops[i]['inn']})" for i in range(tm.TAPS))
    saves += " " + " ".join(f"v(xtdc.{net})" for net in clocks)
    return f"""akeclk tdc_mismatch line run
.include {header}
{cell_text}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vd dsrc 0 pwl(0 0 {RISE_AT - EDGE / 2:.4e} 0 {RISE_AT + EDGE / 2:.4e} {vdd} {fall_at - EDGE / 2:.4e} {vdd} {fall_at + EDGE / 2:.4e} 0)
Rd dsrc dco {SOURCE_OHMS}
Vr rsrc 0 pwl(0 0 {ref_at - 10e-12:.4e} 0 {ref_at + 10e-12:.4e} {vdd})
Rr rsrc ref {SOURCE_OHMS}
Xtdc vdd 0 en dco ref {q} tdc
{loads}
{tm.rest_state(flops, vdd, lambda name: f"xtdc.{name[1:]}_", cell_lines, TOP_REST)}
.tran 0.5p {stop:.4e} 0 {LINE_STEP:.1e} uic
.control
run
wrdata {data_name} v(dco) v(ref) {saves}
.endc
.end
"""


def line_times(t, waves, vdd, tap_count, clock_count):
    """Pair crossing of each tap after the rising and the falling DCO edge, and each branch's
    clock arrival after REF, all measured from their source edges at the cell's pins."""
    level = vdd / 2
    # the pins settle in the first femtoseconds of a uic start
    late_only = lambda times: times[times > START]
    rise = late_only(tm.crossings(t, waves[0], level, "rising"))
    fall = late_only(tm.crossings(t, waves[0], level, "falling"))
    ref_rise = late_only(tm.crossings(t, waves[1], level, "rising"))
    if rise.size != 1 or fall.size != 1 or ref_rise.size != 1:
        raise tm.TdcError("the line run shows the wrong number of DCO or REF edges")
    crossing = {"rise": [], "fall": []}
    for i in range(tap_count):
        diff = waves[2 + 2 * i] - waves[3 + 2 * i]
        up = tm.crossings(t, diff, 0.0, "rising")
        down = tm.crossings(t, diff, 0.0, "falling")
        if up.size != 1 or down.size != 1 or not up[0] < down[0]:
            raise tm.TdcError(f"tap {i} does not show one rising and then one falling pair crossing")
        crossing["rise"].append(up[0] - rise[0])
        crossing["fall"].append(down[0] - fall[0])
    clocks = []
    for b in range(clock_count):
        arrive = tm.crossings(t, waves[2 + 2 * tap_count + b], level, "rising")
        if arrive.size != 1:
            raise tm.TdcError(f"clock branch {b} does not rise once")
        clocks.append(arrive[0] - ref_rise[0])
    return {k: np.array(v) for k, v in crossing.items()}, np.array(clocks), (rise[0], fall[0])


def shapes(t, waves, tap, vdd, edges, clock_index, tap_count):
    """Nominal tap pair and clock waveforms about their crossings, as (time from crossing, volts)."""
    inp, inn = waves[2 + 2 * tap], waves[3 + 2 * tap]
    out = {}
    for kind, start in zip(KINDS, edges):
        cross = tm.crossings(t, inp - inn, 0.0, "rising" if kind == "rise" else "falling")
        cross = cross[cross > start][0]
        grid = cross + np.arange(-30, 31) * 1e-12
        out[kind] = (grid - cross, np.interp(grid, t, inp), np.interp(grid, t, inn))
    clock = waves[2 + 2 * tap_count + clock_index]
    cross = tm.crossings(t, clock, vdd / 2, "rising")[0]
    grid = cross + np.arange(-30, 31) * 1e-12
    out["clock"] = (grid - cross, np.interp(grid, t, clock))
    return out


# flop runs

def _table(times, values):
    # held flat well outside the table, since pwl() extrapolates
    pairs = [(-1.0, values[0])] + list(zip(times, values)) + [(1.0, values[-1])]
    return ", ".join(f"{a:.5e}, {b:.5f}" for a, b in pairs)


def flop_lines(body, prefix, nodes, shifts):
    """Device lines of one flop copy with its nodes renamed and its own delvtrand values
    (shifts: device name in the flop -> delvtrand; missing devices get none)."""
    lines = []
    for line in body:
        words = line.split()
        name = words[0]
        count = 4 if name[0].upper() == "N" else 2
        mapped = [nodes.get(n, f"{prefix}{n}") for n in words[1:1 + count]]
        rest = " ".join(words[1 + count:])
        if name in shifts:
            rest += f" delvtrand={shifts[name]:.6e}"
        lines.append(f"{name[0]}{prefix}{name[1:]} {' '.join(mapped)} {rest}")
    return lines


def flop_deck(header, cells, vdd, shape, copies, stop, data_name):
    """copies: (label, kind, input offset, delvtrand by device). Each copy's tap pair crosses
    its offset after the shared clock's crossing."""
    ports, body = cells[FLOP]
    ct, cv = shape["clock"]
    lines = ["akeclk tdc_mismatch flop run", f".include {header}", f"Vdd vdd 0 {vdd}",
             f"Bck ck 0 V=pwl(time, {_table(ct + CLOCK_AT, cv)})"]
    saves = []
    for label, kind, offset, shifts in copies:
        times, inp, inn = shape[kind]
        lines.append(f"B{label}p {label}p 0 V=pwl(time, {_table(times + CLOCK_AT + offset, inp)})")
        lines.append(f"B{label}n {label}n 0 V=pwl(time, {_table(times + CLOCK_AT + offset, inn)})")
        nodes = dict(zip(ports, ["vdd", "0", "ck", f"{label}p", f"{label}n", f"{label}q"]))
        lines += flop_lines(body, f"{label}_", nodes, shifts)
        lines.append(f"Cq{label} {label}q 0 {Q_LOAD:.3e}")
        own = " ".join(f"v({label}_{node})={vdd * level:.4g}" for node, level in tm.FLOP_REST.items())
        lines.append(f".nodeset v({label}q)=0 {own}")
        saves.append(f"v({label}_sp) v({label}_sn)")
    lines += [f".tran 0.5p {stop:.4e} 0 1p", ".control", "run",
              f"wrdata {data_name} {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def late(kind, difference):
    """A flop whose tap pair crossed after it sampled keeps the pre-edge level: q = 0 (sp high)
    after a rising DCO edge, q = 1 (sn high) after a falling one."""
    return difference > 0 if kind == "rise" else difference < 0


def run_flops(args, cells, shape, copies, stop, name):
    work = Path(args.dir)
    tm.run_ngspice(flop_deck(args.header, cells, args.vdd, shape, copies, stop, f"{name}.dat"), work, name)
    t, waves = tm.read_wrdata(work / f"{name}.dat", 2 * len(copies))
    return t, waves[0::2] - waves[1::2]


def coarse_flip(args, cells, shape):
    """Input offset at which the nominal flop flips, to 1 ps, for each kind of DCO edge, and a
    run length that lets a flop much nearer its flip resolve."""
    copies = [(f"c{kind[0]}{j}", kind, offset, {}) for kind in KINDS for j, offset in enumerate(CAL_OFFSETS)]
    t, diffs = run_flops(args, cells, shape, copies, CLOCK_AT + COARSE_RUN, "coarse")
    slowest = 0.0
    for d in diffs:
        settled = np.nonzero(np.abs(d) >= 0.4 * args.vdd)[0]
        if not settled.size:
            raise tm.TdcError("a nominal flop 1 ps or more from its flip does not resolve")
        slowest = max(slowest, t[settled[0]] - CLOCK_AT)
    flip = {}
    for k, kind in enumerate(KINDS):
        row = diffs[k * len(CAL_OFFSETS):(k + 1) * len(CAL_OFFSETS)]
        flip[kind] = last_early(CAL_OFFSETS, [late(kind, d[-1]) for d in row])
    return flip, CLOCK_AT + 1.5 * slowest + 20e-12


def last_early(offsets, after):
    """The last offset at which a row of flops, ordered by input offset, still reads the edge."""
    after = np.asarray(after, bool)
    changes = np.nonzero(after[1:] != after[:-1])[0]
    if changes.size != 1 or after[0]:
        raise tm.TdcError(f"the nominal flop's decision changes {changes.size} times across the offsets")
    return float(offsets[changes[0]])


def bisect(args, cells, shape, specs, flip, stop, run=None):
    """Flip offset of each (kind, delvtrand) spec by halving BRACKET about the nominal flip.
    run(copies, name) gives the time and each copy's sp - sn (a flop run by default)."""
    run = run or (lambda copies, name: run_flops(args, cells, shape, copies, stop, name))
    low = np.array([flip[kind] + BRACKET[0] for kind, _ in specs])
    high = np.array([flip[kind] + BRACKET[1] for kind, _ in specs])
    for n in range(HALVINGS):
        middle = (low + high) / 2
        copies = [(f"b{j}", kind, middle[j], shifts) for j, (kind, shifts) in enumerate(specs)]
        t, diffs = run(copies, f"bisect{n}")
        for j, (kind, _) in enumerate(specs):
            if late(kind, diffs[j][-1]):
                high[j] = middle[j]
            else:
                low[j] = middle[j]
    found = (low + high) / 2
    width = BRACKET[1] - BRACKET[0]
    edge = np.minimum(found - (np.array([flip[k] for k, _ in specs]) + BRACKET[0]),
                      np.array([flip[k] for k, _ in specs]) + BRACKET[1] - found)
    if np.any(edge < width / 2 ** HALVINGS):
        raise tm.TdcError("a flop flips outside the bisection range")
    return found


def flop_model_lsb(error, step):
    """The most a flop model error (s) can move one bin's DNL, in LSB of the step (s)."""
    if not step > 0:
        raise tm.TdcError(f"the line step {step} is not positive")
    return 2 * error / step


def check_flop_model(error, step):
    moved = flop_model_lsb(error, step)
    if not moved <= FLOP_MODEL_BOUND_LSB:
        raise tm.TdcError(f"the flop model misses whole mismatched flops by {error * 1e12:.4f} ps, which can move "
                          f"the DNL by {moved:.4f} LSB, past the bound of {FLOP_MODEL_BOUND_LSB} LSB")


class FlopModel:
    """Flip offset of a flop as its nominal value plus first- and second-order terms in each
    device's threshold shift, from single-device shifts of one sigma either way."""

    def __init__(self, devices, sigmas, nominal, plus, minus):
        self.devices = list(devices)
        self.sigmas = np.asarray(sigmas)
        self.nominal = nominal
        self.slope = (np.asarray(plus) - np.asarray(minus)) / (2 * self.sigmas)
        self.curve = (np.asarray(plus) + np.asarray(minus) - 2 * nominal) / self.sigmas ** 2

    def offset(self, shifts):
        v = np.array([shifts.get(d, 0.0) for d in self.devices])
        return self.nominal + float(self.slope @ v + 0.5 * self.curve @ v ** 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--sigma", type=float, default=os.environ.get("SIGNOFF_SIGMA_VTH"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    args = parser.parse_args()
    for key in ("vdd", "sigma", "header", "netlist"):
        if getattr(args, key) is None:
            parser.error(f"--{key} (or its SIGNOFF_ variable) is required")

    work = Path(args.dir)
    text = Path(args.netlist).read_text()
    cells = tm.parse_subckts(text)
    flops = tm.flop_instances(cells, "tdc", FLOP)
    clocks = sorted({f["clk"] for f in flops.values()})
    branch = [clocks.index(flops[i]["clk"]) for i in range(tm.TAPS)]
    count = 2 * tm.TAPS + len(clocks) + 2

    # nominal cell: waveform shapes and run length
    nominal_text, _ = tm.mismatch_netlist(text, "tdc", 0.0, 0)
    tm.run_ngspice(line_deck(args.header, nominal_text, args.vdd, 1.2e-9, "line0.dat", flops, clocks,
                             cells["tdc"][1]),
                   work, "line0")
    t, waves = tm.read_wrdata(work / "line0.dat", count)
    crossing, _, edges = line_times(t, waves, args.vdd, tm.TAPS, len(clocks))
    stop = max(crossing["fall"][-1] + edges[1], crossing["rise"][-1] + edges[0]) + 80e-12
    middle = tm.TAPS // 2
    shape = shapes(t, waves, middle, args.vdd, edges, branch[middle], tm.TAPS)

    # flop: nominal flip, single-device sensitivities, and a direct check on whole mismatched flops
    flip, flop_stop = coarse_flip(args, cells, shape)
    devices = [line.split()[0] for line in cells[FLOP][1] if line[0].upper() == "N"]
    sigmas = [args.sigma / np.sqrt(tm.fins(line)) for line in cells[FLOP][1] if line[0].upper() == "N"]
    _, first = tm.mismatch_netlist(text, "tdc", args.sigma, SEEDS[0])
    first = dict(first)
    checks = [{d: first[f"N{flops[i]['name'][1:]}_{d[1:]}"] for d in devices} for i in range(CHECK_FLOPS)]
    specs = []
    for kind in KINDS:
        specs.append((kind, {}))
        for d, s in zip(devices, sigmas):
            specs += [(kind, {d: SENSE * s}), (kind, {d: -SENSE * s})]
        specs += [(kind, c) for c in checks]
    found = bisect(args, cells, shape, specs, flip, flop_stop)
    models, check_error = {}, 0.0
    per_kind = 1 + 2 * len(devices) + CHECK_FLOPS
    for k, kind in enumerate(KINDS):
        block = found[k * per_kind:(k + 1) * per_kind]
        models[kind] = FlopModel(devices, SENSE * np.array(sigmas), block[0], block[1:-CHECK_FLOPS:2],
                                 block[2:-CHECK_FLOPS:2])
        for c, direct in zip(checks, block[-CHECK_FLOPS:]):
            check_error = max(check_error, abs(models[kind].offset(c) - direct))

    # thresholds of every tap: all parts mismatched, line and clock only, flops only
    tables = {"all": [], "line": [], "flop": []}
    spread = []
    for seed in list(SEEDS)[:args.seeds]:
        cell_text, drawn = tm.mismatch_netlist(text, "tdc", args.sigma, seed)
        drawn = dict(drawn)
        tm.run_ngspice(line_deck(args.header, cell_text, args.vdd, stop, f"line{seed}.dat", flops, clocks,
                                 cells["tdc"][1]),
                       work, f"line{seed}")
        t, waves = tm.read_wrdata(work / f"line{seed}.dat", count)
        crossing, arrival, _ = line_times(t, waves, args.vdd, tm.TAPS, len(clocks))
        clock = arrival[branch]
        for kind in KINDS:
            model = models[kind]
            offsets = np.array([model.offset({d: drawn[f"N{flops[i]['name'][1:]}_{d[1:]}"] for d in devices})
                                for i in range(tm.TAPS)])
            spread.append(np.std(offsets))
            # tap i flips when REF comes crossing - clock - offset after the DCO edge
            tables["all"].append(crossing[kind] - clock - offsets)
            tables["line"].append(crossing[kind] - clock - model.nominal)
            ideal = np.linspace(crossing[kind][0], crossing[kind][-1], tm.TAPS)
            tables["flop"].append(ideal - clock.mean() - offsets)

    worst, where, bin_ = tm.worst_dnl(tables["all"])
    step = np.mean([(th[-1] - th[0]) / (tm.TAPS - 1) for th in tables["all"]])
    print("method: direct edge placement per seed; a transient of the whole mismatched cell gives each "
          "tap's pair crossing and the clock's arrival; each flop's flip offset comes from its "
          "own draws through single-device sensitivities (two-sigma shifts, bisected to 0.02 ps), checked "
          "against whole "
          "mismatched flops bisected directly")
    print(f"seeds = {args.seeds}")
    print(f"dnl_lsb = {worst:.4f}")
    print(f"dnl_worst_seed = {list(SEEDS)[where // 2]}")
    print(f"dnl_worst_rising_edge = {int(where % 2 == 0)}")
    print(f"dnl_worst_bin = {bin_}")
    print(f"dnl_line_lsb = {tm.worst_dnl(tables['line'])[0]:.4f}")
    print(f"dnl_flop_lsb = {tm.worst_dnl(tables['flop'])[0]:.4f}")
    print(f"flop_offset_sigma_ps = {np.mean(spread) * 1e12:.4f}")
    print(f"flop_model_error_ps = {check_error * 1e12:.4f}")
    print(f"flop_model_error_lsb = {flop_model_lsb(check_error, step):.4f}")
    print(f"line_step_ps = {step * 1e12:.4f}")
    for kind in KINDS:
        ranked = sorted(zip(np.abs(models[kind].slope) * np.array(sigmas), devices), reverse=True)[:4]
        print(f"largest {kind} sensitivities: " + ", ".join(f"{d} {v * 1e12:.2f} ps" for v, d in ranked))
    check_flop_model(check_error, step)


if __name__ == "__main__":
    try:
        main()
    except (tm.TdcError, OSError, KeyError, IndexError) as error:
        print(f"tdc_mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    cpu_budget.report("tdc_mismatch")
