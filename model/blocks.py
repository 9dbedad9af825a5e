"""Block parameters of the loop model, measured at the corner from transistor runs."""

import concurrent.futures
import importlib
import math
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Optional

import numpy as np

from model import measure

ROOT = Path(__file__).resolve().parent.parent
TDC_TAPS = 72


class BlocksError(RuntimeError):
    """A block measurement the model needs is missing or failed."""


@dataclass(frozen=True)
class DcoNoise:
    """DCO phase noise as white-FM and flicker-FM parts: L(f) = L(1 MHz) (1 MHz/f)^2 (1 + corner/f)."""

    dbc_at_1mhz: float
    flicker_corner_hz: float = 0.0

    def phase_psd(self, f):
        """One-sided phase PSD in rad^2/Hz."""
        f = np.asarray(f, dtype=float)
        single = 10 ** (self.dbc_at_1mhz / 10) * (1e6 / f) ** 2 * (1 + self.flicker_corner_hz / f)
        return 2 * single

    def increment_std(self, interval):
        """Standard deviation of the white-FM phase walk over one interval, in periods."""
        diffusion = 2 * math.pi ** 2 * 1e12 * 2 * 10 ** (self.dbc_at_1mhz / 10)
        return math.sqrt(diffusion * interval) / (2 * math.pi)


@dataclass(frozen=True)
class Blocks:
    """What the model takes from the blocks at one corner."""

    corner: str
    period: Callable[[int, int], float]
    tdc_step: float
    tdc_offset: float
    tdc_taps: int = TDC_TAPS
    dco_noise: Optional[DcoNoise] = None

    @classmethod
    def from_fit(cls, dco, tdc_step, tdc_offset, corner=""):
        """From a model.dco_fit result and the TDC's (step, offset) as measure_tdc gives them."""
        return cls(corner=corner, period=dco.period, tdc_step=tdc_step, tdc_offset=tdc_offset,
                   dco_noise=getattr(dco, "noise", None))


# ngspice

def run_ngspice(deck, workdir, name):
    """Run one batch deck in workdir; fail on any sign of an aborted run.

    No time-out: on a loaded machine a slow run is still a run, and signoff's minutes bound the bench.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from the folder it runs in, so the model library is named here.
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise BlocksError(f"no BSIM-CMG model library at {osdi}")
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")
    path = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT)
    measure.check_log(log)
    if result.returncode != 0:
        raise BlocksError(f"ngspice exited with {result.returncode} on {path}")
    return log


# TDC step

TDC_DCO_HZ = 5.15625e9
TDC_REF_HZ = 500e6
TDC_CAPTURES = 4
TDC_SETTLE = 1e-9
# read 0.7 ns after REF: the same words as 1.8 ns after it in the loop fits at tt, ss and ff
TDC_READ_AFTER = 0.7e-9
# with 20 ps to spare the ss fit ended before its last word could be read; 0.1 ns did at tt, ss and ff
TDC_READ_SPARE = 0.1e-9
# The clock starts this many periods before the first REF edge. The line must reach half a period past
# that edge, where a running clock would be high, which holds down to ff and -40 C (a 4.15 ps step).
TDC_DCO_LEAD = 0.6


def tdc_deck(header, netlist, raw_name):
    """A short transient of the TDC with a clean DCO clock and a REF stepping across its period.

    Both clocks come through two-inverter drivers from sources with 15 ps
    edges, and every q output drives one inverter, as the capture flop would.
    The run starts from zero (uic): the operating point of the flops' latches
    fails at ff and -40 C, and a nanosecond passes before the first REF edge.
    The DCO clock stays low until 0.6 periods before that edge, so the first
    word holds the clock's first rising edge with nothing older behind it.
    That word fixes the whole periods of t0, which a running clock can't.
    """
    period = 1 / TDC_DCO_HZ
    ref_period = 1 / TDC_REF_HZ
    stop = TDC_SETTLE + (TDC_CAPTURES - 1) * ref_period + TDC_READ_AFTER + TDC_READ_SPARE
    q = " ".join(f"q{i}" for i in range(TDC_TAPS))
    loads = "\n".join(
        f"Nlp{i} qb{i} q{i} vdd vdd pmos_rvt l=20n nfin=2\n"
        f"Nln{i} qb{i} q{i} vss vss nmos_rvt l=20n nfin=2\n"
        f"Cl{i} qb{i} vss {{wire_c*cscale}}" for i in range(TDC_TAPS))
    saves = " ".join(f"v(q{i})" for i in range(TDC_TAPS))
    return f"""akeclk model: TDC step from a stepped REF phase
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ven en 0 {{vdd}}
Vdsrc dsrc 0 PULSE(0 {{vdd}} {TDC_SETTLE - TDC_DCO_LEAD * period:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})
Vrsrc rsrc 0 PULSE(0 {{vdd}} {TDC_SETTLE:.6e} 15p 15p {ref_period / 2 - 15e-12:.6e} {ref_period:.6e})
* source drivers: two inverters each, sized like a buffer output
Ndp1 d1 dsrc vdd vdd pmos_rvt l=20n nfin=3
Ndn1 d1 dsrc vss vss nmos_rvt l=20n nfin=3
Ndp2 dco d1 vdd vdd pmos_rvt l=20n nfin=6
Ndn2 dco d1 vss vss nmos_rvt l=20n nfin=6
Nrp1 r1 rsrc vdd vdd pmos_rvt l=20n nfin=3
Nrn1 r1 rsrc vss vss nmos_rvt l=20n nfin=3
Nrp2 ref r1 vdd vdd pmos_rvt l=20n nfin=6
Nrn2 ref r1 vss vss nmos_rvt l=20n nfin=6
Cd1 d1 vss {{wire_c*cscale}}
Cr1 r1 vss {{wire_c*cscale}}
Xtdc vdd vss en dco ref {q} tdc
{loads}
.control
set num_threads=1
set filetype=ascii
tran 2p {stop:.6e} 0 2p uic
write {raw_name} v(dco) v(ref) {saves}
quit
.endc
.end
"""


def tdc_transitions(q_levels):
    """Tap boundaries of a word: (i, 'rising') for 1->0 between i-1 and i, (i, 'falling') for 0->1."""
    found = []
    for i in range(1, len(q_levels)):
        if q_levels[i - 1] and not q_levels[i]:
            found.append((i, "rising"))
        elif not q_levels[i - 1] and q_levels[i]:
            found.append((i, "falling"))
    return found


def fit_tdc(captures, period, rising_phase, falling_phase, first_rise=None):
    """Step and offset from words read at known REF times against a clean clock.

    captures: list of (t_ref, q levels). The DCO input rises at rising_phase
    + k*period and falls at falling_phase + k*period, from its first rising
    edge at first_rise on (low before it). A boundary at tap i means an edge
    at about t_ref - t0 - (i - 0.5)*step. Returns (step, t0), t0 signed.

    A running clock fixes t0 only to within whole periods. The whole periods
    come from a word that reaches back past first_rise: of the candidates a
    period apart, the one whose predicted words match the captured ones best.
    Without first_rise t0 is returned in [0, period).
    """
    points = []
    spacings = []
    for t_ref, levels in captures:
        marks = tdc_transitions(levels)
        for sense in ("rising", "falling"):
            taps = [i for i, s in marks if s == sense]
            spacings.extend(np.diff(taps))
        for i, sense in marks:
            phase = rising_phase if sense == "rising" else falling_phase
            points.append((i, t_ref, phase))
    if len(spacings) < 3:
        raise BlocksError("TDC words show too few like pairs to measure the step")
    step = period / np.mean(spacings)
    taps = np.array([p[0] for p in points], dtype=float)
    t_ref = np.array([p[1] for p in points])
    phase = np.array([p[2] for p in points])
    for _ in range(3):
        # time from each boundary's edge to REF, wrapped onto the current estimate
        residual = (t_ref - (taps - 0.5) * step - phase) % period
        t0 = period / (2 * np.pi) * np.angle(np.mean(np.exp(2j * np.pi * residual / period)))
        wrapped = t0 + ((residual - t0 + period / 2) % period - period / 2)
        slope, intercept = np.polyfit(taps - 0.5, wrapped + (taps - 0.5) * step, 1)
        step, t0 = slope, intercept
    spread = np.std(((t_ref - (taps - 0.5) * step - phase - t0 + period / 2) % period) - period / 2)
    if spread > step:
        raise BlocksError(f"TDC boundaries scatter {spread * 1e12:.1f} ps about the fit, more than a step")
    t0 %= period
    if first_rise is None:
        return float(step), float(t0)
    return float(step), float(whole_periods(captures, period, step, t0, rising_phase, falling_phase, first_rise))


def clock_levels(times, period, rising_phase, falling_phase, first_rise):
    """Levels of a clean clock that is low until its first rising edge."""
    high = (falling_phase - rising_phase) % period
    levels = (times - rising_phase) % period < high
    return levels & (times >= first_rise)


def whole_periods(captures, period, step, t0, rising_phase, falling_phase, first_rise):
    """t0 plus the whole periods that make the predicted words agree best with the captured ones."""
    line = TDC_TAPS * step
    candidates = [t0 + k * period for k in range(-math.ceil(line / period) - 1, math.ceil(line / period) + 2)]
    misses = []
    for candidate in candidates:
        count = 0
        for t_ref, levels in captures:
            times = t_ref - candidate - np.arange(len(levels)) * step
            count += int(np.sum(clock_levels(times, period, rising_phase, falling_phase, first_rise)
                                != np.asarray(levels, dtype=bool)))
        misses.append(count)
    order = np.argsort(misses)
    best, runner_up = misses[order[0]], misses[order[1]]
    # a clear winner needs a good part of a half period's taps more than the next candidate
    if runner_up - best < max(3, period / step / 8):
        raise BlocksError(f"no word reaches back past the DCO's first edge to fix t0's whole periods "
                          f"({best} and {runner_up} bits off for the two best candidates)")
    return candidates[order[0]]


def measure_tdc(header, netlist, workdir):
    workdir = Path(workdir)
    raw = "tdc_step.raw"
    run_ngspice(tdc_deck(header, netlist, raw), workdir, "tdc_step")
    return read_tdc(workdir / raw)


def read_tdc(raw):
    """Step and offset from the raw file of a tdc_deck run."""
    names = ["time", "v(dco)", "v(ref)"] + [f"v(q{i})" for i in range(TDC_TAPS)]
    vectors = measure.raw_vectors(raw, names)
    t = vectors["time"]
    settled = t > TDC_SETTLE / 2
    clock = vectors["v(dco)"][settled]
    half = (float(np.max(clock)) + float(np.min(clock))) / 2
    rising = measure.crossings(t, vectors["v(dco)"], half, "rising")
    falling = measure.crossings(t, vectors["v(dco)"], half, "falling")
    usable = rising[rising > TDC_SETTLE / 2]
    period = (usable[-1] - usable[0]) / (usable.size - 1)
    ref_edges = measure.crossings(t, vectors["v(ref)"], half, "rising")
    ref_edges = ref_edges[ref_edges > TDC_SETTLE / 2]
    if ref_edges.size < TDC_CAPTURES:
        raise BlocksError(f"TDC run shows {ref_edges.size} REF edges, expected {TDC_CAPTURES}")
    captures = []
    for edge in ref_edges[:TDC_CAPTURES]:
        at = np.searchsorted(t, edge + TDC_READ_AFTER)
        if at >= t.size:
            raise BlocksError("TDC run ends before the last word is stable")
        captures.append((edge, [vectors[f"v(q{i})"][at] > half for i in range(TDC_TAPS)]))
    falls = falling[falling > usable[0]]
    rising_phase = float(np.mean(usable - np.arange(usable.size) * period))
    falling_phase = float(np.mean(falls - np.arange(falls.size) * period))
    # a raw file of the older deck, whose clock ran from the start, can't place t0's whole periods
    start = TDC_SETTLE - TDC_DCO_LEAD * period
    first = rising[rising > 0.1e-9][0]
    if first < start or not first - start < period / 2:
        raise BlocksError(f"the DCO clock rises first at {first * 1e12:.0f} ps, "
                          f"not just after its start at {start * 1e12:.0f} ps")
    return fit_tdc(captures, period, rising_phase, falling_phase, first_rise=float(first))


# DCO

def load_dco_fit():
    try:
        return importlib.import_module("model.dco_fit")
    except ModuleNotFoundError as error:
        raise BlocksError(f"the DCO fit is missing ({error}); the model can't run without it") from None


def measure_dco(header, netlist, workdir):
    """DCO period as a function of (coarse, fine) from model.dco_fit's transistor runs."""
    dco_fit = load_dco_fit()
    fit = getattr(dco_fit, "fit_corner", None)
    if fit is None:
        raise BlocksError("model.dco_fit has no fit_corner(header, netlist, workdir)")
    result = fit(header, netlist, workdir)
    period = getattr(result, "period", None)
    if not callable(period):
        raise BlocksError("the DCO fit gives no period(coarse, fine)")
    return result


def measure_corner(header=None, netlist=None, workdir=None, corner=None):
    """All block parameters of the model at the corner the signoff environment names."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    workdir = Path(workdir or os.environ.get("SIGNOFF_DIR") or ".")
    corner = corner or os.environ.get("SIGNOFF_CORNER", "")
    for name, path in (("header", header), ("netlist", netlist)):
        if not path or not Path(path).is_file():
            raise BlocksError(f"no SPICE {name} at {path!r}")
    text = Path(netlist).read_text()
    for cell in ("dco", "tdc"):
        if f".subckt {cell} " not in text.lower():
            raise BlocksError(f"netlist holds no {cell} cell")
    # the two blocks' runs are independent, and the TDC's is the longer
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        dco_job = pool.submit(measure_dco, header, netlist, workdir / "dco")
        tdc_job = pool.submit(measure_tdc, header, netlist, workdir / "tdc")
        dco, (step, offset) = dco_job.result(), tdc_job.result()
    noise = getattr(dco, "noise", None)
    return Blocks(corner=corner, period=dco.period, tdc_step=step, tdc_offset=offset, dco_noise=noise)
