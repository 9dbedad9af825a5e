"""DCO, divider, sampler and TDC edge for edge, as the logic sees them through its 72-bit and 5-bit words."""

import bisect
from collections import deque

import numpy as np

from model.divider import Divider

TDC_TAPS = 72
# the behavioural ring restarts up to this long after its enable
START_MAX_S = 150e-12
EDGE_MEMORY = 64


class EdgeError(RuntimeError):
    """The edge model was driven outside what it can do."""


def fine_count(word):
    """Number of set cells in the 64-bit thermometer fine word."""
    if not 0 <= word < 1 << 64:
        raise EdgeError(f"fine word {word:#x} is not 64 bits")
    return bin(word).count("1")


class Oscillator:
    """A ring that toggles every half period of its codes, stops low and restarts a random time after enable.

    period(coarse, fine) is the fitted period in seconds at a fine count. Codes and enable are
    taken as they stand at each half period's start, as rtl/tb/model_dco.sv does.
    """

    def __init__(self, period, rng, coarse=64, fine=32, enabled=True, start=0.0):
        self.period_of = period
        self.rng = rng
        self.coarse, self.fine = coarse, fine
        self.drift = 1.0
        self.level = 0
        self.enabled = enabled
        self.cache = {}
        self.edges = deque(maxlen=EDGE_MEMORY)
        self.state = "stopped"
        self.next_event = None
        if enabled:
            self._start(start)

    def period(self):
        key = (self.coarse, self.fine)
        if key not in self.cache:
            value = float(self.period_of(*key))
            if not value > 0:
                raise EdgeError(f"DCO period at coarse {self.coarse}, fine {self.fine} is {value}")
            self.cache[key] = value
        return self.cache[key] / self.drift

    def _start(self, t):
        self.state = "starting"
        self.next_event = t + self.rng.uniform(1e-15, START_MAX_S)

    def set_codes(self, coarse, fine):
        if not (0 <= coarse <= 127 and 0 <= fine <= 64):
            raise EdgeError(f"codes out of range: coarse {coarse}, fine {fine}")
        self.coarse, self.fine = coarse, fine

    def set_enable(self, enabled, t):
        if enabled and not self.enabled and self.state == "stopped":
            self._start(t)
        self.enabled = bool(enabled)

    def run_until(self, t_end, on_edge):
        """Edges up to t_end, each passed to on_edge(time, level) as it happens."""
        while self.next_event is not None and self.next_event <= t_end:
            now = self.next_event
            if self.state == "starting":
                if self.enabled:
                    self.state = "running"
                    self.next_event = now + self.period() / 2
                else:
                    self.state, self.next_event = "stopped", None
                continue
            self.level ^= 1
            self._record(now, on_edge)
            if self.enabled:
                self.next_event = now + self.period() / 2
            else:
                if self.level:
                    self.level = 0
                    self._record(now, on_edge)
                self.state, self.next_event = "stopped", None

    def _record(self, t, on_edge):
        self.edges.append((t, self.level))
        on_edge(t, self.level)

    def level_at(self, t):
        """Output level at an earlier time, from the recorded edges (low before the first)."""
        times = [edge[0] for edge in self.edges]
        i = bisect.bisect_right(times, t)
        if i == 0:
            return 0
        return self.edges[i - 1][1]


def tdc_word(oscillator, t_ref, step, offset, taps=TDC_TAPS):
    """q[i] is the DCO level at t_ref - offset - i step; bit i of the integer is tap i.

    offset is the TDC's t0 as measured, signed and not reduced into a period: a t0 a period off is a
    different word at every other DCO frequency.
    """
    word = 0
    for i in range(taps):
        if oscillator.level_at(t_ref - offset - i * step):
            word |= 1 << i
    return word


class Sampler:
    """Divider state sampled on the second DCO rising (div_r) and falling (div_f) edge after REF + skew.

    When the first edge falls within `late` of REF + skew its CKR resolves one edge later, as
    rtl/tb/model_divider.sv has it. Words keep their value until the next sample.
    """

    def __init__(self, skew, late):
        if skew < 0:
            raise EdgeError("the sampler can't decide before REF")
        self.skew = skew
        self.late = late
        self.ref_time = None
        self.div_r = 0
        self.div_f = 0

    def ref_edge(self, t):
        self.ref_time = t + self.skew
        self.rises = self.falls = 0
        self.rise_target = self.fall_target = 2

    def rising(self, t, word):
        if self.ref_time is None or not t > self.ref_time:
            return
        self.rises += 1
        if self.rises == 1 and t - self.ref_time < self.late:
            self.rise_target = 3
        if self.rises == self.rise_target:
            self.div_r = word

    def falling(self, t, word):
        if self.ref_time is None or not t > self.ref_time:
            return
        self.falls += 1
        if self.falls == 1 and t - self.ref_time < self.late:
            self.fall_target = 3
        if self.falls == self.fall_target:
            self.div_f = word


class AnalogSide:
    """DCO, divider and sampler around the logic, run from REF edge to REF edge.

    The logic's outputs (codes, p, enables, divider reset) are applied with the set_* calls at the
    time they change; words() gives the TDC and sampler words of the last REF edge.
    """

    def __init__(self, period, tdc_step, tdc_offset, skew, late, seed=0, coarse=64, fine=32):
        self.rng = np.random.default_rng(seed)
        self.oscillator = Oscillator(period, self.rng, coarse, fine)
        self.divider = Divider()
        self.sampler = Sampler(skew, late)
        self.tdc_step = tdc_step
        self.tdc_offset = tdc_offset
        self.div_rst_n = 0
        self.p = 0
        self.tdc_en = 1
        self.last_ref = None
        self.boundaries = 0
        self.rising_edges = 0
        self.time = 0.0

    def _edge(self, t, level):
        if level:
            self.rising_edges += 1
            was_out = self.divider.out
            state = self.divider.step(bool(self.div_rst_n), self.p)
            if state.out and not was_out and self.div_rst_n:
                self.boundaries += 1
            self.sampler.rising(t, state.word)
        else:
            self.sampler.falling(t, self.divider.word)

    def run_until(self, t):
        if t < self.time:
            raise EdgeError(f"time runs back from {self.time} to {t}")
        self.oscillator.run_until(t, self._edge)
        self.time = t

    def ref_edge(self, t):
        self.run_until(t)
        self.last_ref = t
        self.sampler.ref_edge(t)

    def words(self):
        """(tdc_q, div_r, div_f) for the last REF edge; call once the sampler's edges have passed."""
        if self.last_ref is None:
            raise EdgeError("no REF edge yet")
        # with t0 < 0 tap 0 samples after REF
        if self.time < self.last_ref - self.tdc_offset:
            raise EdgeError("the TDC word is read before tap 0 has sampled")
        q = tdc_word(self.oscillator, self.last_ref, self.tdc_step, self.tdc_offset) if self.tdc_en else 0
        return q, self.sampler.div_r, self.sampler.div_f
