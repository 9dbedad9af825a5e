#!/usr/bin/env python3
"""DCO period against (coarse, fine) at one corner, fitted to short transistor runs of cells/dco.sp."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402

COARSE_BITS = 7
FINE_CELLS = 64
COARSE_MAX = (1 << COARSE_BITS) - 1
TARGET_HZ = 5.15625e9

# run settings: start-up cycles dropped, cycles averaged, time points a cycle
SKIP_EDGES = 2
MIN_CYCLES = 5
RUN_CYCLES = 8
POINTS_PER_CYCLE = 64
FIRST_GUESS_S = 110e-12


class DcoFitError(RuntimeError):
    """A DCO measurement or fit could not be made."""


class StepTooSmall(DcoFitError):
    """ngspice gave up on a time point."""


# Waveforms

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise DcoFitError(f"a waveform needs two 1-D arrays of one length, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise DcoFitError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise DcoFitError("waveform time must increase strictly")
    return t, v


def crossings(t, v, level, edge="rising"):
    """Times at which v passes level in the given direction, linearly interpolated."""
    t, v = _waveform(t, v)
    above = v >= level
    if edge == "rising":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "falling":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise DcoFitError(f"edge must be 'rising' or 'falling', not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def mean_period(t, v, vdd, skip=SKIP_EDGES, min_cycles=MIN_CYCLES):
    """Mean period (s) between rising vdd/2 crossings after the first `skip` of them.

    Returns (period, first edge used, last edge used)."""
    if not vdd > 0:
        raise DcoFitError(f"supply must be positive, got {vdd}")
    edges = crossings(t, v, vdd / 2, "rising")[skip:]
    if edges.size < min_cycles + 1:
        raise DcoFitError(f"only {max(edges.size - 1, 0)} whole cycles after start-up, {min_cycles} needed")
    periods = np.diff(edges)
    if periods.max() > 1.2 * periods.min():
        raise DcoFitError(f"periods spread from {periods.min() * 1e12:.2f} to {periods.max() * 1e12:.2f} ps")
    return (edges[-1] - edges[0]) / (edges.size - 1), edges[0], edges[-1]


def edge_times(t, v, vdd, start):
    """Mean 10-90 % rise and 90-10 % fall times (s) of the edges after start."""
    t, v = _waveform(t, v)
    low, high = 0.1 * vdd, 0.9 * vdd
    result = []
    for first, second, edge in ((low, high, "rising"), (high, low, "falling")):
        begins = crossings(t, v, first, edge)
        ends = crossings(t, v, second, edge)
        ends = ends[ends > start]
        spans = []
        for end in ends:
            before = begins[begins < end]
            if before.size:
                spans.append(end - before[-1])
        if len(spans) < 2:
            raise DcoFitError(f"fewer than two whole {edge} edges after {start * 1e12:.1f} ps")
        result.append(float(np.mean(spans)))
    return tuple(result)


def duty_cycle(t, v, vdd, start):
    """Share of the period (0..1) that v spends above vdd/2, over the whole cycles after start."""
    rises = crossings(t, v, vdd / 2, "rising")
    falls = crossings(t, v, vdd / 2, "falling")
    rises = rises[rises >= start]
    if rises.size < 3:
        raise DcoFitError(f"fewer than two whole cycles after {start * 1e12:.1f} ps")
    highs = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise DcoFitError(f"{inside.size} falling edges in the cycle from {begin * 1e12:.2f} ps")
        highs.append((inside[0] - begin) / (end - begin))
    return float(np.mean(highs))


def mean_over(t, x, start, stop):
    """Time average of x from start to stop (trapezoids on the simulator's own points)."""
    t, x = _waveform(t, x)
    if not stop > start or start < t[0] or stop > t[-1]:
        raise DcoFitError(f"window {start} to {stop} lies outside the waveform")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    xx = np.concatenate([[np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]])
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (stop - start))


# Period model

def coarse_bits(coarse):
    if not 0 <= coarse <= COARSE_MAX or int(coarse) != coarse:
        raise DcoFitError(f"coarse code {coarse} outside 0..{COARSE_MAX}")
    return np.array([(int(coarse) >> k) & 1 for k in range(COARSE_BITS)], dtype=float)


def _check_fine(fine):
    if not 0 <= fine <= FINE_CELLS:
        raise DcoFitError(f"fine count {fine} outside 0..{FINE_CELLS}")


@dataclass(frozen=True)
class PeriodModel:
    """Period against codes: T = T0 + x (1 - a/T) + beta x^2.

    x is the load delay of the set bits (sum of tau[k] over set coarse bits plus
    fine count * tau_fine). The a/T term is the share of the bank a short period
    does not see: at fast edges the switches hide part of their capacitors."""

    t0: float
    tau: tuple
    tau_fine: float
    hidden: float
    beta: float

    def load_delay(self, coarse, fine):
        _check_fine(fine)
        return float(np.dot(coarse_bits(coarse), self.tau)) + fine * self.tau_fine

    def _period_of(self, x):
        base = self.t0 + x + self.beta * x * x
        return 0.5 * (base + math.sqrt(base * base - 4 * self.hidden * x))

    def period(self, coarse, fine):
        return self._period_of(self.load_delay(coarse, fine))

    def frequency(self, coarse, fine):
        return 1.0 / self.period(coarse, fine)

    def fine_gain(self, coarse, fine):
        """d(frequency)/d(fine count) in Hz per fine LSB (negative: a set bit adds capacitance)."""
        x = self.load_delay(coarse, fine)
        h = 1e-3 * self.tau_fine
        slope = (self._period_of(x + h) - self._period_of(x - h)) / (2 * h) * self.tau_fine
        return -slope / self._period_of(x) ** 2

    def codes_for(self, frequency):
        """The band whose mid-fine frequency lies nearest `frequency`, and the nearest fine count in it."""
        target = 1.0 / frequency
        coarse = min(range(COARSE_MAX + 1),
                     key=lambda c: abs(self.period(c, FINE_CELLS // 2) - target))
        fine = min(range(FINE_CELLS + 1), key=lambda n: abs(self.period(coarse, n) - target))
        return coarse, fine

    def parameters(self):
        """Values for the behavioural oscillator, in seconds (beta in 1/s)."""
        values = {"T0": self.t0, "TAU_FINE": self.tau_fine, "HIDDEN": self.hidden, "BETA": self.beta}
        values.update({f"TAU{k}": self.tau[k] for k in range(COARSE_BITS)})
        return values


def fit_period_model(table):
    """Least-squares PeriodModel for a table of (coarse, fine, period in s)."""
    rows = [(int(c), float(n), float(p)) for c, n, p in table]
    if len(rows) < COARSE_BITS + 5:
        raise DcoFitError(f"{len(rows)} measured codes, at least {COARSE_BITS + 5} needed")
    for c, n, p in rows:
        coarse_bits(c)
        _check_fine(n)
        if not (np.isfinite(p) and p > 0):
            raise DcoFitError(f"period {p} at code ({c}, {n}) is not a positive number")
    bits = np.array([coarse_bits(c) for c, _, _ in rows])
    fine = np.array([n for _, n, _ in rows])
    measured = np.array([p for _, _, p in rows]) * 1e12
    if np.any(bits.sum(axis=0) == 0):
        raise DcoFitError("every coarse bit must be set in at least one measured code")
    if np.all(fine == fine[0]):
        raise DcoFitError("the measured codes need at least two fine counts")

    # fitted in ps, beta in 1/ns
    def model(p):
        x = bits @ p[1:1 + COARSE_BITS] + fine * p[1 + COARSE_BITS]
        base = p[0] + x + 1e-3 * p[-1] * x * x
        return 0.5 * (base + np.sqrt(np.maximum(base * base - 4 * p[-2] * x, 0.0)))

    def residual(p):
        return (model(p) - measured) / measured

    top = measured.min()
    guess = np.concatenate([[top], [2.0 ** (k + 1) for k in range(COARSE_BITS)], [0.1], [0.0], [0.0]])
    lower = np.concatenate([[0.0], np.zeros(COARSE_BITS), [0.0], [0.0], [-1.0]])
    upper = np.concatenate([[np.inf], np.full(COARSE_BITS, np.inf), [np.inf], [0.5 * top], [1.0]])
    result = least_squares(residual, guess, bounds=(lower, upper), method="trf", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise DcoFitError(f"period fit did not converge: {result.message}")
    p = result.x
    return PeriodModel(t0=p[0] * 1e-12, tau=tuple(float(v) * 1e-12 for v in p[1:1 + COARSE_BITS]),
                       tau_fine=float(p[1 + COARSE_BITS]) * 1e-12, hidden=float(p[-2]) * 1e-12,
                       beta=float(p[-1]) * 1e-3 * 1e12)


def fit_errors(model, table):
    """Relative period error of the model at each measured code."""
    return {(int(c), int(n)): model.period(c, n) / p - 1 for c, n, p in table}


# Transistor runs

# The next stages on `out`: the input inverters of the TDC, divider, sampler and
# serializer buffer, each about 1 fF, and the route to them. Each inverter drives
# about 1 fF of its own; with a bare wire on y the simulator stalls on its edges.
LOAD = """.subckt dco_next in vdd vss
Nn y in vss vss nmos_rvt l=20n nfin=8
Np y in vdd vdd pmos_rvt l=20n nfin=8
Cy y vss {1f*cscale}
.ends dco_next
Xtdc out vddn 0 dco_next
Xdiv out vddn 0 dco_next
Xsmp out vddn 0 dco_next
Xbuf out vddn 0 dco_next
Croute out 0 {2f*cscale}
"""


def header_vdd(header):
    text = Path(header).read_text()
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DcoFitError(f"no vdd parameter in {header}")
    return float(match.group(1))


def osdi_library(header):
    """The BSIM-CMG library, from PDK_ROOT or beside the model cards the header includes."""
    candidates = []
    if os.environ.get("PDK_ROOT"):
        candidates.append(Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi")
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+\.pm)\"?", line, re.IGNORECASE)
        if match:
            candidates.append(Path(match.group(1)).parent.parent / "osdi" / "bsimcmg.osdi")
    for path in candidates:
        if path.is_file():
            return path
    raise DcoFitError("no BSIM-CMG model library (bsimcmg.osdi) found")


RSHUNT = 1e12


def nodesets(instance, coarse, fine, vdd):
    """A .nodeset line with the stopped DCO's state at these codes.

    The operating point of the cell often needs gmin or source stepping from a cold
    start; with this guess Newton converges at once."""
    level = {0: "0", 1: f"{vdd:g}"}
    values = {"r1": 1, "r2": 0, "r3": 1, "t1": 0, "t2": 1, "t3": 0, "enb": 1, "eni": 0}
    for k in range(COARSE_BITS):
        bit = (int(coarse) >> k) & 1
        values[f"cb{k}"] = 1 - bit
        values[f"cg{k}"] = bit
    for k in range(FINE_CELLS):
        values[f"fd{k}"] = 0 if k < fine else 1
    nodes = " ".join(f"v({instance}.{net})={level[bit]}" for net, bit in values.items())
    return f".nodeset {nodes}"


def dco_deck(header, netlist, coarse, fine, stop, step, data_file, vdd):
    """Transient of the DCO from en rising, with its next stages on out."""
    coarse_bits(coarse)
    _check_fine(fine)
    if int(fine) != fine:
        raise DcoFitError(f"a run needs a whole fine count, got {fine}")
    lines = [
        f"akeclk dco at coarse {coarse} fine {fine}",
        f".include {header}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vddn vddn 0 {vdd}",
        "Ven ens 0 pwl(0 0 20p 0 40p {vdd})",
        "Ren ens en 1k",
        "Cen en 0 {wire_c*cscale}",
    ]
    names = []
    for k in range(COARSE_BITS):
        level = "{vdd}" if (coarse >> k) & 1 else "0"
        lines += [f"Vc{k} cs{k} 0 {level}", f"Rc{k} cs{k} c{k} 1k", f"Cc{k} c{k} 0 {{wire_c*cscale}}"]
        names.append(f"c{k}")
    for k in range(FINE_CELLS):
        level = "{vdd}" if k < fine else "0"
        lines += [f"Vf{k} fs{k} 0 {level}", f"Rf{k} fs{k} f{k} 1k", f"Cf{k} f{k} 0 {{wire_c*cscale}}"]
        names.append(f"f{k}")
    lines.append(f"Xdco vdd 0 en {' '.join(names)} out dco")
    lines.append(LOAD.strip())
    lines.append(nodesets("xdco", coarse, fine, vdd) + " v(out)=0")
    # the varactors leave internal model nodes with no conductance at the operating point
    lines.append(f".option rshunt={RSHUNT:g}")
    lines += [
        f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        f"wrdata {data_file} v(out) i(Vdd) v(en)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FAILURE = re.compile(r"aborted|timestep too small|simulation interrupted|fatal error|no such vector|"
                     r"error on line|could not be simulated|op failed|cannot compute", re.IGNORECASE)


def run_ngspice(text, work, name, osdi):
    """Run one batch deck in work; fail on any sign of a failed or aborted run.

    No time-out: on a loaded machine a slow run is still a run, and signoff's minutes bound the bench.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from the folder it runs in; the header names no model library
    (work / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    found = FAILURE.search(log.read_text(errors="replace"))
    if found:
        kind = StepTooSmall if "too small" in found.group(0).lower() else DcoFitError
        raise kind(f"{log}: ngspice reports '{found.group(0)}'")
    if code != 0:
        raise DcoFitError(f"ngspice exited with {code} on {deck}")
    return log


def read_columns(path, count):
    """wrdata output with a single scale: time then `count` columns."""
    try:
        return measure.load_table(path, count + 1).T
    except measure.MeasureError as error:
        raise DcoFitError(str(error)) from None


@dataclass
class Run:
    coarse: int
    fine: int
    period: float
    rise: float
    fall: float
    duty: float
    power: float
    cycles: int
    start: float
    points_per_cycle: int = POINTS_PER_CYCLE

    @property
    def frequency(self):
        return 1.0 / self.period


def measure_code(header, netlist, work, osdi, coarse, fine, vdd, guess):
    """One transient at (coarse, fine); period, output edges and supply power."""
    name = f"dco_c{coarse}_f{fine}"
    data = Path(work) / f"{name}.txt"
    points = POINTS_PER_CYCLE
    for attempt in range(4):
        step = guess / points
        stop = 40e-12 + guess * (SKIP_EDGES + RUN_CYCLES + 1)
        if data.exists():
            data.unlink()
        try:
            run_ngspice(dco_deck(header, netlist, coarse, fine, stop, step, data.name, vdd), work, name, osdi)
        except StepTooSmall:
            # BSIM-CMG now and then stalls ngspice on a fast edge at a coarse step; a finer step gets past it
            if attempt == 3:
                raise
            points *= 2
            continue
        t, out, current, enable = read_columns(data, 3)
        try:
            period, first, last = mean_period(t, out, vdd)
        except DcoFitError:
            edges = crossings(t, out, vdd / 2, "rising")
            if attempt == 3 or edges.size < 3:
                raise
            guess = 1.3 * float(np.max(np.diff(edges)))
            continue
        rise, fall = edge_times(t, out, vdd, first)
        duty = duty_cycle(t, out, vdd, first)
        power = -mean_over(t, current, first, last) * vdd
        cycles = int(round((last - first) / period))
        start = crossings(t, out, vdd / 2, "rising")[0] - crossings(t, enable, vdd / 2, "rising")[0]
        return Run(coarse, fine, period, rise, fall, duty, power, cycles, start, points)
    raise DcoFitError(f"no steady oscillation at ({coarse}, {fine})")


class Runner:
    """Transients at chosen codes, each sized from the codes measured before it."""

    def __init__(self, header, netlist, work, vdd=None):
        for label, path in (("header", header), ("netlist", netlist)):
            if not path or not Path(path).is_file():
                raise DcoFitError(f"no SPICE {label} at {path!r}")
        if ".subckt dco " not in Path(netlist).read_text().lower():
            raise DcoFitError(f"{netlist} holds no dco cell")
        self.osdi = osdi_library(header)
        self.header = str(Path(header).resolve())
        self.netlist = str(Path(netlist).resolve())
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd if vdd is not None else header_vdd(header)
        self.runs = {}

    def guess(self, coarse, fine):
        if (coarse, fine) in self.runs:
            return self.runs[(coarse, fine)].period
        if len(self.runs) >= COARSE_BITS + 5:
            try:
                return fit_period_model(self.table()).period(coarse, fine)
            except DcoFitError:
                pass
        top = self.runs[(0, 0)].period if (0, 0) in self.runs else FIRST_GUESS_S
        # rough ring: the full bank adds about 2.7 times the empty-bank period
        return top * (1 + 0.021 * coarse + 0.001 * fine)

    def measure(self, coarse, fine):
        if (coarse, fine) not in self.runs:
            run = measure_code(self.header, self.netlist, self.work, self.osdi, coarse, fine, self.vdd,
                               self.guess(coarse, fine))
            self.runs[(coarse, fine)] = run
        return self.runs[(coarse, fine)]

    def table(self):
        return [(r.coarse, r.fine, r.period) for r in self.runs.values()]


# Corner fit

FIT_CODES = ([(0, 0)] + [(1 << k, 0) for k in range(COARSE_BITS)]
             + [(0, FINE_CELLS), (COARSE_MAX, FINE_CELLS), (COARSE_MAX, 0), (7, 0), (31, 0), (63, FINE_CELLS)])
GAIN_SPAN = 16


@dataclass
class DcoFit:
    model: PeriodModel
    vdd: float
    rise: float
    fall: float
    start: float
    target_hz: float
    target_codes: tuple
    kdco: float
    runs: dict = field(default_factory=dict)
    errors: dict = field(default_factory=dict)

    def period(self, coarse, fine):
        return self.model.period(coarse, fine)

    def summary(self):
        values = {f"{k.lower()}_s": v for k, v in self.model.parameters().items()}
        values.update(rise_s=self.rise, fall_s=self.fall, start_s=self.start, kdco_hz_per_lsb=self.kdco,
                      vdd=self.vdd,
                      target_hz=self.target_hz, target_coarse=self.target_codes[0],
                      target_fine=self.target_codes[1],
                      worst_fit_error=max(abs(e) for e in self.errors.values()))
        values["beta_per_s"] = values.pop("beta_s")
        return values


def fit_corner(header, netlist, workdir, target_hz=TARGET_HZ, vdd=None):
    """Transistor runs at this corner, the fitted period model, out's edges and the fine gain at target_hz."""
    runner = Runner(header, netlist, workdir, vdd)
    for coarse, fine in FIT_CODES:
        runner.measure(coarse, fine)
    model = fit_period_model(runner.table())
    coarse, fine = model.codes_for(target_hz)
    low, high = max(fine - GAIN_SPAN, 0), min(fine + GAIN_SPAN, FINE_CELLS)
    slow, fast = runner.measure(coarse, high), runner.measure(coarse, low)
    kdco = (slow.frequency - fast.frequency) / (high - low)
    model = fit_period_model(runner.table())
    edges = [runner.runs[(c, n)] for c, n in ((0, 0), (1 << (COARSE_BITS - 1), 0), (COARSE_MAX, FINE_CELLS))]
    rise = float(np.mean([r.rise for r in edges]))
    fall = float(np.mean([r.fall for r in edges]))
    start = float(np.mean([r.start for r in edges]))
    return DcoFit(model=model, vdd=runner.vdd, rise=rise, fall=fall, start=start, target_hz=target_hz,
                  target_codes=(coarse, fine), kdco=kdco, runs=dict(runner.runs),
                  errors=fit_errors(model, runner.table()))


# Behavioural view for d_cosim

SOURCE = Path(__file__).resolve().parents[1] / "benches" / "behav" / "dco_behav.v"
COSIM_DELAY = 1e-12


def bridge_ramps(fit):
    """dac_bridge ramp times (0-100 %) that give out's fitted 10-90 % edges."""
    return fit.rise / 0.8, fit.fall / 0.8


def behaviour_parameters(fit):
    """dco_behav parameters for this fit; START is en to the digital rise of out."""
    values = fit.model.parameters()
    rise, _ = bridge_ramps(fit)
    values["START"] = max(fit.start - COSIM_DELAY - rise / 2, 0.0)
    return values


def compile_behaviour(fit, work):
    """Compile dco_behav.v with the fitted parameters; returns the vvp path for cosim_lines."""
    vvp = Path(work) / "dco_behav.vvp"
    overrides = [f"-Pdco_behav.{name}={value:.9e}" for name, value in behaviour_parameters(fit).items()]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *overrides, str(SOURCE)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DcoFitError(f"iverilog failed: {result.stderr.strip()}")
    return vvp


def cosim_lines(vvp, fit, enable, coarse, fine, out, prefix="bdco"):
    """SPICE lines for the behavioural DCO: digital nodes enable, coarse[0..6], fine[0..63] in, analog out.

    The inputs are XSPICE digital nodes (an adc_bridge or a digital source feeds them); out leaves
    through a dac_bridge with the fitted edges."""
    if len(coarse) != COARSE_BITS or len(fine) != FINE_CELLS:
        raise DcoFitError("cosim_lines needs 7 coarse and 64 fine nodes, LSB first")
    rise, fall = bridge_ramps(fit)
    inputs = [enable] + list(reversed(coarse)) + list(reversed(fine))
    return [
        f".model {prefix}_sim d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={COSIM_DELAY:.0e}",
        f".model {prefix}_out dac_bridge out_low=0 out_high={fit.vdd:.4f} t_rise={rise:.4e} t_fall={fall:.4e}",
        f"a{prefix} [{' '.join(inputs)}] [{prefix}_q] {prefix}_sim",
        f"a{prefix}o [{prefix}_q] [{out}] {prefix}_out",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--target", type=float, default=TARGET_HZ, help="frequency for the fine gain, Hz")
    parser.add_argument("--json", help="write the fit here")
    parser.add_argument("--vvp", action="store_true", help="also compile the behavioural view into --work")
    args = parser.parse_args(argv)
    if not args.work:
        parser.error("--work is needed")
    fit = fit_corner(args.header, args.netlist, Path(args.work), args.target)
    values = fit.summary()
    if args.json:
        Path(args.json).write_text(json.dumps(values, indent=1) + "\n")
    if args.vvp:
        print(f"# behavioural DCO compiled to {compile_behaviour(fit, args.work)}")
    p = fit.model
    print(f"dco_t0_ps = {p.t0 * 1e12:.4f}")
    for k in range(COARSE_BITS):
        print(f"dco_tau{k}_ps = {p.tau[k] * 1e12:.4f}")
    print(f"dco_tau_fine_ps = {p.tau_fine * 1e12:.5f}")
    print(f"dco_hidden_ps = {p.hidden * 1e12:.4f}")
    print(f"dco_beta_per_ps = {p.beta * 1e-12:.6e}")
    print(f"dco_rise_ps = {fit.rise * 1e12:.2f}")
    print(f"dco_fall_ps = {fit.fall * 1e12:.2f}")
    print(f"dco_start_ps = {fit.start * 1e12:.2f}")
    print(f"dco_kdco_mhz_per_lsb = {fit.kdco * 1e-6:.4f}")
    print(f"dco_fit_worst_error_pct = {100 * values['worst_fit_error']:.4f}")
    return fit


if __name__ == "__main__":
    try:
        main()
    except DcoFitError as error:
        print(f"dco fit failed: {error}", file=sys.stderr)
        sys.exit(1)
