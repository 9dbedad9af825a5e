"""Sampled z-domain model of the akeclk loop, stepped once a reference edge."""

import copy
import math
import re
from collections import deque
from dataclasses import dataclass, field, replace
from typing import Optional

import numpy as np
from scipy.optimize import brentq

FRACTION_BITS = 24
ONE = 1 << FRACTION_BITS
PHASE_STEPS = 64
# the logic carries the error, the correction and the lock error in 1/1024 period
ERROR_STEPS = 1024
FINE_MAX = 64
COARSE_MAX = 127
MA_TAPS = 8
# y[n] sets the divider cycle that ends at REF n + 2
DIVIDER_LAG = 2
# a shift of 15 turns a gain off, as in the logic
SHIFT_OFF = 15
PERIOD_SAMPLES = 16
MIN_SPACING = 8
# the logic's theta at REF edge k holds the word read at edge k - 2 (registered one falling edge after capture)
THETA_LAG = 2

# Counts of the logic's start-up, keyed by module and parameter as rtl/ names them. The start and wake
# sequences below take every count from here, and tests/test_model_loop.py fails when rtl/ differs.
LOGIC_COUNTS = {
    ("calibrator", "HOLD_REFS"): 2,
    ("calibrator", "GRAY_START"): 2,
    ("calibrator", "WINDOW_REFS"): 64,
    ("calibrator", "SPANS"): 8,
    ("calibrator", "NEAR_LIMIT"): 4915,
    ("calibrator", "COUNT_NEAR"): 3,
    ("calibrator", "FIND_REFS"): 96,
    # the restoring division's quotient bits, one a reference
    ("calibrator", "DIVIDE_STEPS"): 23,
    # the gain readings: fine codes apart, and where their centre goes from the band's mid-fine reading
    ("calibrator", "GAIN_SPAN"): 16,
    ("calibrator", "GAIN_CENTRE_SHIFT"): 8,
    ("calibrator", "GAIN_CENTRE_LIMIT"): 20,
    ("startup", "RESTART_REFS"): 2,
    ("startup", "ACQUIRE_REFS"): 36,
    ("startup", "LOCK_REFS"): 512,
    ("startup", "RELOCK_REFS"): 256,
    ("loop_filter", "ACQUIRE_REFS"): 32,
    ("gt_estimator", "AVERAGE_WORDS"): 64,
    ("gt_estimator", "CORRELATE_WORDS"): 32,
    ("lock_detect", "LOCK_COUNT"): 8,
    ("lock_detect", "UNLOCK_COUNT"): 4,
    ("phase_decode", "STRAY_WORDS"): 3,
    ("sequencer", "WAKE_REFS"): 1,
}


def logic_count(module, name):
    return LOGIC_COUNTS[(module, name)]


# References with the divider held before a reading: the calibrator's launch, the reading leaving idle and
# the hold. A whole reading then runs GRAY_START + WINDOW_REFS + 1 references with the divider counting.
READING_SETUP_REFS = 2 + logic_count("calibrator", "HOLD_REFS")
READING_FULL_REFS = logic_count("calibrator", "GRAY_START") + logic_count("calibrator", "WINDOW_REFS") + 1
# the division and the integral preset between the gain readings and the last reading
DIVIDE_REFS = logic_count("calibrator", "DIVIDE_STEPS") + 1
# from the last reading's last reference to the divider's release that closes the loop
CLOSE_REFS = 2 + logic_count("startup", "RESTART_REFS")
# from the START write to the first reading's launch
START_REFS = 1
# g_T is resolved a bit a reference
RESOLVE_REFS = 5
# The locked pin is seen on the falling edge three references after the REF edge of the word that decides
# the lock, because the detector works on the phase registered one falling edge after the word's capture.
PIN_LAG_REFS = 3
# a reading's slope starts after the release word and the base word
FIRST_WORD = 2
# A far reading ends two references after its count has run two cycles out, because the divider's count is
# sampled on the next REF edge and registered a falling edge later (the logic bench's tt readings end so).
GRAY_LAG_REFS = 2


class LoopError(RuntimeError):
    """The model was asked for something the loop can't do."""


class CalibrationError(LoopError):
    """Band search or gain calibration could not finish; coarse is the band it ends on, where known."""

    def __init__(self, message, coarse=None):
        super().__init__(message)
        self.coarse = coarse


# Gains

@dataclass(frozen=True)
class Gain:
    """Loop gain (8 + mantissa)/8 * 2**-shift, in periods a reference per period of error; shift 15 is zero."""

    mantissa: int
    shift: int

    def __post_init__(self):
        if not (0 <= self.mantissa <= 7 and 0 <= self.shift <= SHIFT_OFF):
            raise LoopError(f"gain mantissa {self.mantissa} or shift {self.shift} out of range")

    @property
    def value(self):
        if self.shift == SHIFT_OFF:
            return 0.0
        return (8 + self.mantissa) / 8 / 2 ** self.shift

    @classmethod
    def off(cls):
        return cls(0, SHIFT_OFF)

    @classmethod
    def nearest(cls, value):
        if not value > 0:
            raise LoopError(f"gain must be positive, got {value}")
        best = min(((m, s) for s in range(SHIFT_OFF) for m in range(8)),
                   key=lambda ms: abs(math.log((8 + ms[0]) / 8 / 2 ** ms[1] / value)))
        gain = cls(*best)
        if abs(math.log(gain.value / value)) > math.log(17 / 16):
            raise LoopError(f"gain {value:.4g} lies outside the mantissa-and-shift range")
        return gain

    def __str__(self):
        return f"{self.mantissa}/{self.shift}"


@dataclass(frozen=True)
class Gains:
    proportional: Gain
    integral: Gain


FINE_GAIN_MAX = 4095


@dataclass(frozen=True)
class GainSet:
    """Normalised gains and the calibrated fine-gain word, 8 / (periods a reference per fine code)."""

    tracking: Gains
    acquisition: Gains
    fine_gain: int

    def __post_init__(self):
        if not 1 <= self.fine_gain <= FINE_GAIN_MAX:
            raise LoopError(f"fine-gain word {self.fine_gain} outside 12 bits")

    def codes_per_step(self, gain):
        """Fine codes per phase step (1/64 period) for one normalised gain, before the logic's rounding."""
        return gain.value * self.fine_gain / 8 / PHASE_STEPS

    def scaled(self, gain):
        """Gain times fine_gain / 8 in fine codes per period, Q10.16, as the logic forms it."""
        if gain.shift == SHIFT_OFF:
            return 0
        return (((8 + gain.mantissa) * self.fine_gain) << 10) >> gain.shift

    def proportional_codes(self, gain):
        """Fine codes per period of error on the proportional path (Q7.9, saturated)."""
        value = self.scaled(gain)
        return (0xFFFF if value >> 23 else value >> 7) / 512

    def integral_codes(self, gain):
        """Fine codes per period of error on the integral path (Q4.16, saturated)."""
        value = self.scaled(gain)
        return (0xFFFFF if value >> 20 else value) / 65536


# Transfer functions

def dco_path(z, latency):
    """Phase (periods) gained per unit of frequency word (periods per reference), latency in references."""
    whole = math.floor(latency)
    part = latency - whole
    return z ** -(whole + 1) * ((1 - part) + part / z) / (1 - 1 / z)


def open_loop(frequency, kp, ki, latency, reference_hz):
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / reference_hz)
    return (kp + ki / (1 - 1 / z)) * dco_path(z, latency)


def reference_transfer(frequency, kp, ki, latency, reference_hz):
    loop_gain = open_loop(frequency, kp, ki, latency, reference_hz)
    return loop_gain / (1 + loop_gain)


def bandwidth_hz(kp, ki, latency, reference_hz, points=20000):
    """-3 dB point of the reference-to-output phase transfer (first crossing from below)."""
    f = np.linspace(reference_hz * 1e-5, reference_hz / 2, points)
    magnitude = np.abs(reference_transfer(f, kp, ki, latency, reference_hz))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("closed loop has no -3 dB point below half the reference")
    i = below[0]
    a, b = magnitude[i - 1], magnitude[i]
    return float(f[i - 1] + (a - 1 / math.sqrt(2)) / (a - b) * (f[i] - f[i - 1]))


def peaking_db(kp, ki, latency, reference_hz, points=20000):
    f = np.linspace(reference_hz * 1e-5, reference_hz / 2, points)
    return float(20 * np.log10(np.max(np.abs(reference_transfer(f, kp, ki, latency, reference_hz)))))


def phase_margin_deg(kp, ki, latency, reference_hz, points=200000):
    f = np.linspace(reference_hz * 1e-6, reference_hz / 2, points)
    loop_gain = open_loop(f, kp, ki, latency, reference_hz)
    above = np.nonzero(np.abs(loop_gain) >= 1)[0]
    if above.size == 0:
        raise LoopError("open loop gain never reaches one")
    crossing = min(above[-1] + 1, f.size - 1)
    return float(180 + np.degrees(np.angle(loop_gain[crossing])))


def kp_for_bandwidth(bandwidth, integral_shift, latency, reference_hz):
    """Proportional gain (periods a reference per period of error) for a -3 dB bandwidth."""
    return brentq(lambda kp: bandwidth_hz(kp, kp / 2 ** integral_shift, latency, reference_hz, 4000) - bandwidth,
                  0.01, 0.6, xtol=1e-6)


# Settings (register values and design choices, not measured)

# Width of the modulator's shaped dither, akeclk_top's DITHER_BITS. The logic resets with the dither and the
# cancellation on and g_T from the estimator, and Settings() is that reset configuration.
DITHER_BITS = 18


@dataclass(frozen=True)
class Settings:
    reference_hz: float = 250e6
    bandwidth_hz: float = 8e6
    integral_shift: int = 5
    acquisition_factor: float = 2.0
    acquisition_integral_shift: int = 3
    acquisition_refs: int = logic_count("loop_filter", "ACQUIRE_REFS")
    # codes written on the REF falling edge one reference after the word's capture
    code_latency: float = 1.5
    cancel: str = "fir"
    cancel_lag: int = 2
    estimator_lag: int = 2
    gt_default: int = 16
    estimator_refs: int = logic_count("gt_estimator", "CORRELATE_WORDS")
    average_refs: int = logic_count("gt_estimator", "AVERAGE_WORDS")
    estimator_min_activity: float = 8.0
    modulator_dither_bits: int = DITHER_BITS
    fine_dither: bool = False
    lock_window_steps: int = 2
    lock_hold: int = logic_count("lock_detect", "LOCK_COUNT")
    unlock_window_steps: int = 8
    unlock_hold: int = logic_count("lock_detect", "UNLOCK_COUNT")
    # a lock counts once the detector has held it this many references more
    lock_confirm_refs: int = 32
    # from the REF edge that ends standby to the edge that releases the divider
    wake_refs: int = logic_count("sequencer", "WAKE_REFS")

    @property
    def reference_period(self):
        return 1.0 / self.reference_hz

    def tracking_kp(self):
        return kp_for_bandwidth(self.bandwidth_hz, self.integral_shift, self.code_latency, self.reference_hz)

    def gains_for(self, fine_gain):
        """Gain registers for a measured DCO gain in periods a reference per fine code."""
        if not fine_gain > 0:
            raise LoopError(f"fine-code gain must be positive, got {fine_gain}")
        word = round(8 / fine_gain)
        if not 1 <= word <= FINE_GAIN_MAX:
            raise CalibrationError(f"fine-code gain {fine_gain:.4g} gives a fine-gain word of {word}")
        kp = self.tracking_kp()
        acquisition_kp = self.acquisition_factor * kp
        return GainSet(
            tracking=Gains(Gain.nearest(kp), Gain.nearest(kp / 2 ** self.integral_shift)),
            acquisition=Gains(Gain.nearest(acquisition_kp),
                              Gain.nearest(acquisition_kp / 2 ** self.acquisition_integral_shift)),
            fine_gain=word)


# Frequency word

@dataclass(frozen=True)
class Word:
    integer: int
    fraction: int

    @classmethod
    def of(cls, value):
        integer = math.floor(value)
        fraction = round((value - integer) * ONE)
        if fraction == ONE:
            integer, fraction = integer + 1, 0
        word = cls(integer, fraction)
        word.check()
        return word

    def check(self):
        if not 18 <= self.integer <= 26:
            raise LoopError(f"integer part {self.integer} outside 18 to 26")
        if not 0 <= self.fraction < ONE:
            raise LoopError("fraction outside 24 bits")
        if self.integer == 26 and self.fraction:
            raise LoopError("at 26 the fraction must be zero")

    @property
    def value(self):
        return self.integer + self.fraction / ONE


# MASH 1-1

class Lfsr:
    """The logic's dither source (rtl/mash.sv): x^23 + x^18 + 1 from a fixed seed, shifted bits times a reference."""

    SEED = 0x2A5C3E
    MASK = (1 << 23) - 1

    def __init__(self):
        self.state = self.SEED

    def word(self, bits):
        """Advance bits steps and return the low bits of the new state, as lfsr_next[bits-1:0]."""
        state = self.state
        for _ in range(bits):
            state = ((state << 1) & self.MASK) | (((state >> 22) ^ (state >> 17)) & 1)
        self.state = state
        return state & ((1 << bits) - 1)


class Modulator:
    """24-bit MASH 1-1 with optional first-order shaped dither into the first stage.

    The dither d[n] - d[n-1] comes from the logic's own LFSR, reseeded at each
    restart as the logic's is, so the outputs equal rtl/mash.sv's word for word.
    P, the accumulated error sum(y - alpha), is read from the state as
    c2 - e1 + d, so it is bounded and has no offset from where it started.
    """

    def __init__(self, fraction, dither_bits=0):
        self.fraction = fraction
        self.dither_bits = dither_bits
        if dither_bits:
            span = 1 << dither_bits
            if not span <= fraction <= ONE - span:
                raise LoopError("dither would carry the first stage outside 0..1; use a smaller dither")
        self.lfsr = Lfsr()
        self.e1 = 0
        self.e2 = 0
        self.c2 = 0
        self.dither = 0

    def step(self):
        step_in = self.fraction
        if self.dither_bits:
            dither = self.lfsr.word(self.dither_bits)
            step_in += dither - self.dither
            self.dither = dither
        acc1 = self.e1 + step_in
        c1, self.e1 = acc1 >> FRACTION_BITS, acc1 & (ONE - 1)
        acc2 = self.e2 + self.e1
        c2, self.e2 = acc2 >> FRACTION_BITS, acc2 & (ONE - 1)
        y = c1 + c2 - self.c2
        self.c2 = c2
        return y

    @property
    def error_units(self):
        """P in 2^-24 periods, an integer."""
        return self.c2 * ONE - self.e1 + self.dither

    @property
    def error_sum(self):
        return self.error_units / ONE


def active_dither_bits(fraction, dither_bits):
    """The dither the logic applies: none where it would carry the first stage outside 0..1 (rtl/mash.sv)."""
    span = 1 << dither_bits
    return dither_bits if dither_bits and span <= fraction <= ONE - span else 0


def mash_sequence(fraction, count, dither_bits=0):
    """Outputs y and accumulated errors P of a MASH 1-1 from reset."""
    modulator = Modulator(fraction, dither_bits)
    y = np.empty(count, dtype=int)
    p = np.empty(count)
    for n in range(count):
        y[n] = modulator.step()
        p[n] = modulator.error_sum
    return y, p


# Period estimate and lock detector, as the logic builds them

class PeriodEstimate:
    """DCO period in 1/16 TDC tap, the mean of sixteen like-pair samples, and its reciprocal 2^16/period."""

    def __init__(self, preset):
        if not 0 <= preset < 2048:
            raise LoopError(f"period of {preset / 16:.1f} taps does not fit the logic's 11-bit period word")
        self.period = max(int(preset), MIN_SPACING * 16)
        self.total = 0
        self.count = 0

    @classmethod
    def of(cls, period, step):
        return cls(round(16 * period / step))

    def add(self, sample):
        """One sample in half taps: the two like-pair spacings summed, or one doubled."""
        self.total += sample
        self.count += 1
        if self.count == PERIOD_SAMPLES:
            self.period = (self.total >> 1) + (self.total & 1)
            self.total = 0
            self.count = 0

    @property
    def taps(self):
        return self.period / 16

    @property
    def reciprocal(self):
        whole, sixteenths = self.period >> 4, self.period & 15
        if not MIN_SPACING <= whole < 128:
            return 8192
        low = (65536 + whole // 2) // whole
        high = (65536 + (whole + 1) // 2) // (whole + 1)
        return low - (((low - high) * sixteenths + 8) >> 4)

    @property
    def window(self):
        """+-2 TDC steps in 1/1024 period."""
        return (self.reciprocal + 16) >> 5


class LockDetector:
    """Lock after `hold` words in a row inside the window, dropped after `unlock` in a row outside the wide one."""

    def __init__(self, hold=8, unlock=4):
        self.hold = hold
        self.unlock = unlock
        self.clear()

    def clear(self):
        self.good = 0
        self.bad = 0
        self.locked = False
        self.lost = False

    def update(self, inside, inside_wide):
        if inside:
            self.good = min(self.good + 1, self.hold)
            if self.good == self.hold:
                self.locked = True
        else:
            self.good = 0
        if inside_wide:
            self.bad = 0
        else:
            self.bad = min(self.bad + 1, self.unlock)
            if self.locked and self.bad == self.unlock:
                self.locked = False
                self.lost = True
        return self.locked

    def miss(self):
        """A word the decode could not place, counted as outside the wide window."""
        return self.update(False, False)

    def slip(self):
        """A word that moved the decode's count of whole periods, which drops lock at once."""
        self.good = 0
        if self.locked:
            self.locked = False
            self.lost = True
        return self.locked


# Loop

@dataclass
class Record:
    reference: list = field(default_factory=list)
    word: list = field(default_factory=list)
    filter_input: list = field(default_factory=list)
    lock_error: list = field(default_factory=list)
    lock_window: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    integral: list = field(default_factory=list)
    output_phase: list = field(default_factory=list)
    y: list = field(default_factory=list)
    used: list = field(default_factory=list)
    locked: list = field(default_factory=list)

    def arrays(self):
        return {k: np.asarray(v) for k, v in self.__dict__.items()}


class Loop:
    """The digital loop around a DCO, TDC and divider, one step a reference.

    Phases are in DCO periods. `error` is the true phase of the divider's
    count less the DCO's (positive when the DCO lags); the words the logic
    sees are derived from it through the TDC and the period estimate.

    After a divider restart the first word shows the held divider and is
    skipped, and the next one sets the whole-period base and is not passed
    on (stages "release" and "base"); the filter works from the word after.
    """

    def __init__(self, blocks, settings, word, seed=0):
        self.blocks = blocks
        self.settings = settings
        self.word = word if isinstance(word, Word) else Word.of(word)
        self.rng = np.random.default_rng(seed)
        self.period_cache = {}

        # DCO
        self.coarse = COARSE_MAX // 2 + 1
        self.fine = FINE_MAX // 2
        self.pending = deque()
        self.drift = 1.0
        self.frac = float(self.rng.uniform())
        noise = getattr(blocks, "dco_noise", None)
        self.noise_std = noise.increment_std(settings.reference_period) if noise else 0.0

        # divider and modulator
        self.error = 0.0
        self.y_history = deque([0, 0, 0, 0], maxlen=4)
        self.modulating = False
        dither = active_dither_bits(self.word.fraction, settings.modulator_dither_bits)
        self.modulator = Modulator(self.word.fraction, dither)
        self.p_history = deque([0] * 16, maxlen=16)
        self.ys = []
        self.pending_phase = None
        self.ideal = False

        # phase decode
        self.period_estimate = PeriodEstimate.of(self.period(self.coarse, self.fine), blocks.tdc_step)
        self.stage = "open"
        self.base = 0
        self.theta = 0
        # divider cycles ahead of the decode's count (mod 6), whole periods moved with the count in step, and
        # words in a row that the decode couldn't place
        self.count_error = 0
        self.jumped = False
        self.strays = 0

        # filter
        self.closed = False
        self.integral = float(self.fine)
        self.dither_error = 0.0
        self.gains = None
        self.acquisition_left = 0
        self.gt_code = settings.gt_default
        self.gt_scale = None
        self.last_word = None
        self.detector = LockDetector(settings.lock_hold, settings.unlock_hold)

        # g_T estimator
        self.estimating = False
        self.estimate = None

        self.reference = 0
        self.record = Record()

    # DCO

    def period(self, coarse, fine):
        key = (coarse, fine)
        if key not in self.period_cache:
            value = float(self.blocks.period(coarse, fine))
            if not value > 0:
                raise LoopError(f"DCO period at coarse {coarse}, fine {fine} is {value}")
            self.period_cache[key] = value
        return self.period_cache[key]

    def set_codes(self, coarse, fine):
        if not (0 <= coarse <= COARSE_MAX and 0 <= fine <= FINE_MAX):
            raise LoopError(f"codes out of range: coarse {coarse}, fine {fine}")
        self.pending.append((self.reference + self.settings.code_latency, coarse, fine))

    def advance(self):
        """DCO periods run from the last reference edge to this one."""
        start = self.reference - 1
        t = start
        periods = 0.0
        ref_period = self.settings.reference_period
        while self.pending and self.pending[0][0] <= start + 1:
            when, coarse, fine = self.pending.popleft()
            when = max(when, start)
            periods += (when - t) * ref_period / self.period(self.coarse, self.fine)
            t = when
            self.coarse, self.fine = coarse, fine
        periods += (start + 1 - t) * ref_period / self.period(self.coarse, self.fine)
        periods *= self.drift
        if self.noise_std:
            periods += self.noise_std * self.rng.standard_normal()
        return periods

    def shift_reference(self, seconds):
        """REF edges from now on come this much later (a REF phase step)."""
        self.error -= seconds * self.drift / self.period(self.coarse, self.fine)

    # TDC and normalisation

    def tdc_word(self):
        """Tap of the newest DCO rising edge on the line, the period sample in half taps (None without a like
        pair), and the whole periods between that edge and the last one before REF."""
        step = self.blocks.tdc_step
        period = self.period(self.coarse, self.fine) / self.drift
        # tap 0 samples at t_REF - t0, so with t0 < 0 an edge just after REF is the newest on the line
        delay = self.frac * period - self.blocks.tdc_offset
        wraps = math.floor(delay / period)
        delay -= wraps * period
        tap = math.floor(delay / step)
        line = self.blocks.tdc_taps * step
        spacings = []
        for first in (delay % period, (delay - period / 2) % period):
            if first + period < line:
                spacing = math.floor((first + period) / step) - math.floor(first / step)
                if spacing >= MIN_SPACING:
                    spacings.append(spacing)
        if not spacings:
            return tap, None, wraps
        return tap, sum(spacings) if len(spacings) == 2 else 2 * spacings[0], wraps

    # one reference

    def step(self):
        s = self.settings
        self.reference += 1
        advance = self.advance()
        self.last_advance = advance
        self.error += self.word.integer + self.y_history[-DIVIDER_LAG] - advance
        self.frac = (self.frac + advance) % 1.0

        y = self.modulator.step() if self.modulating else 0
        ratio = self.word.integer + y
        if not 16 <= ratio <= 31:
            raise LoopError(f"divide ratio {ratio} outside the divider's 16 to 31")
        self.y_history.append(y)
        self.ys.append(y)
        self.p_history.append(self.modulator.error_units)
        if self.stage == "base" and self.pending_phase is not None:
            self.error = self.lock_point() + self.pending_phase
            self.pending_phase = None

        tap, sample, wraps = self.tdc_word()
        if sample is not None:
            self.period_estimate.add(sample)
        if self.ideal:
            offset = self.blocks.tdc_offset * self.drift / self.period(self.coarse, self.fine)
            measured = PHASE_STEPS * (self.error + offset)
        else:
            # the logic picks the count that keeps the phase within half a period of its prediction, so an
            # edge taken a period early or late never shows as a whole-period jump
            fraction = tap * self.period_estimate.reciprocal / 65536
            measured = math.floor(PHASE_STEPS * (self.error + self.frac - fraction - wraps) + 0.5)

        # the release word shows the held divider; the next one sets the whole-period base
        used = missed = slipped = False
        if self.stage == "release":
            self.stage = "base"
        elif self.stage == "base":
            self.base = math.floor((measured + PHASE_STEPS // 2) / PHASE_STEPS) * PHASE_STEPS
            self.theta = measured - self.base
            self.stage = "run"
        elif self.jumped and self.strays > 0:
            # the second word far from the prediction places a new base
            self.base = math.floor((measured + PHASE_STEPS // 2) / PHASE_STEPS) * PHASE_STEPS
            self.theta = measured - self.base
            self.jumped = False
            self.strays = 0
            slipped = True
        elif self.count_error or self.jumped:
            missed, slipped = self.stray_word()
        else:
            self.theta = measured - self.base
            self.strays = 0
            used = True
        theta = self.theta

        scale = ERROR_STEPS // PHASE_STEPS
        error = scale * theta - self.correction()
        lock_error = scale * theta - self.lock_correction()
        window = self.period_estimate.window

        if used and self.closed:
            self.filter_step(error)
            scaled = lock_error if self.ideal else round(lock_error)
            self.detector.update(abs(scaled) <= window,
                                 abs(scaled) <= window * s.unlock_window_steps // s.lock_window_steps)
        elif slipped and self.closed:
            self.detector.slip()
        elif missed and self.closed:
            self.detector.miss()
        if used and self.estimating:
            self.estimator_step(theta)
        if used:
            self.last_word = theta

        r = self.record
        r.reference.append(self.reference)
        r.word.append(theta)
        r.filter_input.append(error / scale)
        r.lock_error.append(lock_error / ERROR_STEPS)
        r.lock_window.append(window / ERROR_STEPS)
        r.fine.append(self.fine)
        r.integral.append(self.integral)
        r.output_phase.append(self.p_history[-1 - DIVIDER_LAG] / ONE - self.error)
        r.y.append(y)
        r.used.append(used and self.closed)
        r.locked.append(self.detector.locked)
        return theta

    # REF pulses lost or added, and divider slips

    def stray_word(self):
        """A word that the decode can't place with its count off the divider's, or far from its prediction.

        Returns (missed, slipped). The logic coasts on its prediction. A count off the divider's is taken up on
        the word after STRAY_WORDS such words, which moves the count and drops lock, and the next word places a
        new base. Here the count is always read on the right side of the boundary, which the logic reaches
        through its checks, or through a divider restart when the boundary has left the ROM's offsets; the
        model follows neither.
        """
        if self.count_error and self.strays == logic_count("phase_decode", "STRAY_WORDS"):
            self.count_error = 0
            self.strays = 0
            self.stage = "base"
            return False, True
        self.strays += 1
        return True, False

    def lose_references(self, count=1):
        """REF pulses that never reach the logic: the DCO and the divider run on, the divider on the last p."""
        for _ in range(count):
            self.reference += 1
            advance = self.advance()
            self.error += self.word.integer + self.y_history[-DIVIDER_LAG] - advance
            self.frac = (self.frac + advance) % 1.0
            self.y_history.append(self.y_history[-1])
        self.move_count(count)

    def extra_reference(self):
        """A second REF pulse within a period: the logic takes a step and writes p, the divider takes no cycle.

        The divider's next cycle takes the later of the two p written, and the word of the extra pulse, read
        away from any boundary, can't be placed.
        """
        y = self.modulator.step() if self.modulating else 0
        self.y_history[-1] = y
        self.ys.append(y)
        self.p_history.append(self.modulator.error_units)
        self.move_count(-1)
        missed, slipped = self.stray_word()
        if slipped and self.closed:
            self.detector.slip()
        elif missed and self.closed:
            self.detector.miss()

    def slip_count(self, cycles=1):
        """The divider's count steps on without a boundary, its phase untouched."""
        self.move_count(cycles, phase_moved=False)

    def move_count(self, cycles, phase_moved=True):
        """A count back in step after pulses lost or added leaves the boundary whole periods away from the
        prediction, which the logic places as a new base after two far words. A jump of four edges on one side
        of the boundary shows the same divider state and the logic reads no jump at all; the model rebases."""
        self.count_error = (self.count_error + cycles) % 6
        self.jumped = phase_moved and self.count_error == 0

    def gt_value(self):
        return self.gt_scale if self.gt_scale is not None else self.gt_code / 16

    def correction(self):
        """g_T (P - MA8(P)) with P taken through y[n - lag], in 1/1024 period, as the logic rounds it.

        Mode "full" subtracts g_T P itself. It is no design option: it gives the
        floor that the loop reaches with the modulator's noise removed.
        """
        mode = self.settings.cancel
        if mode == "off":
            return 0
        lag = self.settings.cancel_lag
        p = self.p_history
        if mode == "fir" and self.gt_scale is None and not self.ideal:
            # P in Q2.12, its spread eight times over, times the 5-bit code
            history = [p[-1 - lag - k] >> 12 for k in range(MA_TAPS)]
            spread = MA_TAPS * history[0] - sum(history)
            return (spread * self.gt_code + 256) >> 9
        if mode == "full":
            value = self.gt_value() * p[-1 - DIVIDER_LAG] / ONE
        else:
            moving = sum(p[-1 - lag - k] for k in range(MA_TAPS)) / MA_TAPS
            value = self.gt_value() * (p[-1 - lag] - moving) / ONE
        return value * ERROR_STEPS if self.ideal else math.floor(value * ERROR_STEPS + 0.5)

    def lock_correction(self):
        """g_T P[n-2] in 1/1024 period, subtracted from the phase for the lock detector."""
        p = self.p_history[-1 - DIVIDER_LAG]
        if self.gt_scale is None and not self.ideal:
            return ((p >> 12) * self.gt_code + 32) >> 6
        return self.gt_value() * p / ONE * ERROR_STEPS

    def lock_point(self):
        """Value of error at which the filter input reads zero, less noise."""
        offset = self.blocks.tdc_offset * self.drift / self.period(self.coarse, self.fine)
        return self.correction() / ERROR_STEPS - offset

    def run_for(self, count):
        for _ in range(count):
            self.step()

    # loop filter

    def close(self, integral, gains, acquisition=True):
        self.closed = True
        self.gains = gains
        self.integral = float(integral)
        self.acquisition_left = self.settings.acquisition_refs if acquisition else 0
        self.detector.clear()

    def filter_step(self, error):
        """One update from the error in 1/1024 period: the code from the last integral, then the integral."""
        gains = self.gains.acquisition if self.acquisition_left > 0 else self.gains.tracking
        if self.acquisition_left > 0:
            self.acquisition_left -= 1
        if self.ideal:
            kp = gains.proportional.value * self.gains.fine_gain / 8
            ki = gains.integral.value * self.gains.fine_gain / 8
        else:
            kp = self.gains.proportional_codes(gains.proportional)
            ki = self.gains.integral_codes(gains.integral)
        periods = error / ERROR_STEPS
        target = self.integral - (kp + ki) * periods
        self.integral = min(max(self.integral - ki * periods, 0.0), float(FINE_MAX))
        if self.ideal:
            fine = min(max(target, 0.0), float(FINE_MAX))
        else:
            if self.settings.fine_dither:
                wanted = target + self.dither_error
                fine = math.floor(wanted + 0.5)
                self.dither_error = wanted - fine
            else:
                fine = math.floor(target + 0.5)
            fine = min(max(fine, 0), FINE_MAX)
        self.set_codes(self._next_coarse(), fine)

    def _next_coarse(self):
        return self.pending[-1][1] if self.pending else self.coarse

    # g_T estimator

    def start_estimator(self):
        self.estimating = True
        self.estimate = {"window": None, "sum_c": 0, "sum_q": 0, "count": 0, "attempts": 0,
                         "inactive": 0, "done": False, "reference": None, "start": len(self.ys)}

    def estimator_step(self, word):
        s = self.settings
        est = self.estimate
        ys = self.ys
        if est["window"] is None:
            if len(ys) - est["start"] < s.average_refs or self.last_word is None:
                return
            est["window"] = sum(ys[-s.average_refs:])
            est["sum_c"] = est["sum_q"] = est["count"] = 0
            return
        # q scaled by 64 so that the sums stay integers, as in the logic
        q = PHASE_STEPS * ys[-1 - s.estimator_lag] - est["window"]
        sign = (q > 0) - (q < 0)
        est["sum_c"] += (word - self.last_word) * sign
        est["sum_q"] += abs(q)
        est["count"] += 1
        if est["count"] < s.estimator_refs:
            return
        est["attempts"] += 1
        if est["sum_q"] < s.estimator_min_activity * PHASE_STEPS:
            # Too little modulator activity for a ratio: keep the code, flag, try again.
            est["inactive"] += 1
            est["window"] = None
            est["start"] = len(ys)
            return
        self.gt_code = resolve_gt(est["sum_c"], est["sum_q"])
        est["done"] = True
        est["reference"] = self.reference
        self.estimating = False

    # restart, standby and wake

    def restart(self, phase_error):
        """Release the divider on the next step with the modulator and P cleared, as the logic does.

        phase_error (periods, positive when the DCO lags) is where the DCO
        stands from the lock point at the word that sets the base; only its
        part within half a period of a whole period is left to the loop.
        """
        s = self.settings
        self.modulator = Modulator(self.word.fraction, active_dither_bits(self.word.fraction, s.modulator_dither_bits))
        self.y_history.extend([0] * self.y_history.maxlen)
        self.p_history.extend([0] * self.p_history.maxlen)
        self.modulating = True
        self.stage = "release"
        self.pending_phase = phase_error

    def standby(self):
        self.closed = False
        self.pending.clear()
        self.detector.clear()

    def wake(self, phase_error, drift):
        """Restart after standby with a phase error (periods) and a drift.

        The reference at the call is the edge that ends standby; the divider
        is released wake_refs edges later and the base word follows it.
        """
        self.drift = 1.0 + drift
        self.reference += self.settings.wake_refs - 1
        self.restart(phase_error)


def resolve_gt(sum_c, sum_q):
    """g_T code (5 bits, code/16) nearest 16*sum_c/sum_q, found bit by bit without a divider."""
    if sum_q <= 0:
        raise LoopError("estimator sum of |q| must be positive")
    code = 0
    for bit in (16, 8, 4, 2, 1):
        trial = code | bit
        if (2 * trial - 1) * sum_q <= 32 * sum_c:
            code = trial
    return code


# Sequences

@dataclass
class Reading:
    """One open-loop reading and the calibrator's verdict on it.

    word is the DCO's frequency word from the words the reading has. near is the verdict that lets a reading
    stand: every word of the slope placed and the slope under the near limit. fast is the sign the search
    takes. broken is a reading whose count stayed with the target but whose words were not all placed.
    delta is the logic's slope word, 8192 times the drift in periods a reference, positive when slow.
    """

    word: float
    near: bool
    fast: bool
    broken: bool
    delta: int


# The decode predicts the first word after the base with no drift, and a word more than half a period from
# its prediction is placed with a move, which ends the reading's slope.
PLACE_LIMIT = 0.5
# the logic's slope word: the fully cancelled phase in 1/1024 period over SPANS words
DELTA_STEPS = ERROR_STEPS * logic_count("calibrator", "SPANS")


def read_frequency(loop, coarse, fine):
    """Reading of the open loop at the given codes, with the verdict the calibrator gives it.

    The divider is held for the setup references and then counts for a whole window, unless its cycle count
    runs two cycles from the reference count first and does not follow a near slope. Such a far reading
    ends there, and its word comes from the words it has.
    """
    loop.set_codes(coarse, fine)
    loop.run_for(READING_SETUP_REFS)
    target = loop.word.value
    gray_start = logic_count("calibrator", "GRAY_START")
    spans = logic_count("calibrator", "SPANS")
    near_limit = logic_count("calibrator", "NEAR_LIMIT") * PHASE_STEPS / ERROR_STEPS
    count_near = logic_count("calibrator", "COUNT_NEAR")
    words = []
    periods = 0.0
    first_cycles = 0
    slip = 0
    slope = None
    end = READING_FULL_REFS
    for k in range(READING_FULL_REFS):
        if k == end:
            break
        words.append(loop.step())
        periods += loop.last_advance
        cycles = math.floor(periods / target)
        if len(words) == FIRST_WORD + spans + 1:
            # the words hold the modulator's whole steps, which the logic's slope has cancelled
            slope = words[-1] - words[FIRST_WORD] + PHASE_STEPS * spans * (target - loop.word.integer)
        if k == gray_start:
            first_cycles = cycles
        elif k > gray_start:
            slip = cycles - first_cycles - (k - gray_start)
            near = slope is not None and abs(slope) < near_limit
            follows = near and (slip > 0) == (slope < 0) and abs(slip) <= count_near
            if abs(slip) >= 2 and not follows and end == READING_FULL_REFS:
                end = min(k + 1 + GRAY_LAG_REFS, READING_FULL_REFS)
    last = min(len(words) - 1, FIRST_WORD + spans)
    reading = loop.word.integer - (words[last] - words[FIRST_WORD]) / (PHASE_STEPS * (last - FIRST_WORD))
    if not 0 < reading < 8 * loop.word.integer:
        raise CalibrationError(f"frequency word {reading:.2f} can't be told from the divider's Gray count")
    # the DCO's own frequency, since a far reading's word comes from a few words only
    dco_word = loop.drift / loop.period(coarse, fine) / loop.settings.reference_hz
    loop.visited.append(loop.drift / loop.period(coarse, fine))
    loop.reading_refs.append(len(words))

    delta = round(DELTA_STEPS * (target - reading))
    if end < READING_FULL_REFS:
        return Reading(reading, near=False, fast=slip > 0, broken=False, delta=delta)
    placed = slope is not None and abs(dco_word - target) < PLACE_LIMIT
    near = placed and abs(slope) < near_limit
    return Reading(reading, near=near, fast=reading > target, broken=not placed, delta=delta)


def free_run(loop, coarse):
    """The free run at the searched band, in which the logic finds the sampler offset and the period."""
    loop.set_codes(coarse, FINE_MAX // 2)
    loop.run_for(READING_SETUP_REFS + logic_count("calibrator", "FIND_REFS"))


def band_search(loop):
    """Binary search of the coarse code at mid fine, a free run at the searched band, then the last code and
    the next read again, the nearer near one kept. Returns the band and its mid-fine reading."""
    code = 0
    for bit in (64, 32, 16, 8, 4, 2, 1):
        trial = code | bit
        if read_frequency(loop, trial, FINE_MAX // 2).fast:
            code = trial
    free_run(loop, code)
    last = read_frequency(loop, code, FINE_MAX // 2)
    if code == COARSE_MAX:
        if not last.near:
            raise CalibrationError(f"band {code} at mid fine reads {last.word:.3f}: the target is out of range",
                                   coarse=code)
        return code, last
    following = read_frequency(loop, code + 1, FINE_MAX // 2)
    if last.near and (not following.near or abs(last.delta) <= abs(following.delta)):
        return code, last
    if following.near:
        return code + 1, following
    cause = "its words can't be placed" if last.broken or following.broken else "the target is out of range"
    raise CalibrationError(f"neither band {code} nor {code + 1} reads near at mid fine: {cause}", coarse=code)


def gain_codes(mid):
    """Fine codes of the two gain readings, centred where the band's mid-fine reading puts the target.

    The centre moves a code for every 1/32 period a reference of the mid reading's drift, more than the
    largest fine step at any corner, so it never passes the target.
    """
    span = logic_count("calibrator", "GAIN_SPAN")
    shift = logic_count("calibrator", "GAIN_CENTRE_SHIFT")
    limit = logic_count("calibrator", "GAIN_CENTRE_LIMIT")
    centre = min(max((2 ** (shift - 1) - mid.delta) >> shift, -limit), limit)
    return FINE_MAX // 2 + centre - span // 2, FINE_MAX // 2 + centre + span // 2


def calibrate_gain(loop, coarse, mid):
    """Fine-code gain (periods a reference per code) from two readings either side of the target."""
    fast_fine, slow_fine = gain_codes(mid)
    fast = read_frequency(loop, coarse, fast_fine)
    if not fast.near:
        cause = "its words can't be placed" if fast.broken else "it is not near"
        raise CalibrationError(f"gain reading at fine {fast_fine} reads {fast.word:.3f}: {cause}", coarse=coarse)
    slow = read_frequency(loop, coarse, slow_fine)
    if not slow.near:
        cause = "its words can't be placed" if slow.broken else "it is not near"
        raise CalibrationError(f"gain reading at fine {slow_fine} reads {slow.word:.3f}: {cause}", coarse=coarse)
    # the logic's divisor must be at least 512
    if slow.delta - fast.delta < 512:
        raise CalibrationError(f"fine-code gain reads {(fast.word - slow.word) / (slow_fine - fast_fine):.3g}: "
                               f"the fine bank does not tune", coarse=coarse)
    return (fast.word - slow.word) / (slow_fine - fast_fine)


def held_lock(record, start=0, confirm=0):
    """Index of the word on which the detector declared the lock it holds to the end of the record.

    None when the record ends unlocked or the lock has not yet been held
    for confirm references.
    """
    flags = np.asarray(record.locked[start:], dtype=bool)
    if flags.size == 0 or not flags[-1]:
        return None
    unlocked = np.nonzero(~flags)[0]
    first = 0 if unlocked.size == 0 else int(unlocked[-1]) + 1
    if flags.size - 1 - first < confirm:
        return None
    return start + first


def run_to_lock(loop, start, limit_reference, confirm):
    """Step until the detector holds lock for confirm references; the index of its declaration, or None."""
    while loop.reference < limit_reference:
        loop.run_for(loop.settings.lock_hold)
        found = held_lock(loop.record, start, confirm)
        if found is not None:
            return found
    return None


@dataclass
class ColdLock:
    coarse: int
    readings: dict
    fine_gain: float
    gains: GainSet
    integral: float
    close_reference: int
    gt_code: int
    gt_reference: int
    gt_inactive: int
    lock_reference: object
    loop: Loop
    # why the start ended without closing the loop, empty when it closed
    flag: str = ""
    # the reference on which the locked pin is seen, counted from the START write like lock_reference
    pin_reference: object = None

    @property
    def locked(self):
        return self.lock_reference is not None

    def lock_time(self, reference_hz):
        if self.lock_reference is None:
            return None
        return self.lock_reference / reference_hz


# 12 us, past the specification's 10 us, so that a start that never locks is bounded by a figure that fails
COLD_LIMIT_REFS = 3000


def cold_lock(blocks, settings, word, seed=0, limit_refs=COLD_LIMIT_REFS, coarse=None, initial_phase=None):
    """Start-up from the START write to lock, reference for reference as the logic runs it.

    Band search, gain readings, division, the last reading at the closing codes, restart, acquisition and
    the g_T estimate take the logic's counts (LOGIC_COUNTS). References count from the START write, so
    pin_reference is the logic bench's lock reference for the same word and blocks. Cold lock is the later
    of the pin and the g_T estimate. A gain calibration that can't succeed ends as the logic ends it:
    flagged (flag holds the reason), the DCO left at the searched band and mid fine code, and the loop open,
    so no lock.
    """
    loop = Loop(blocks, settings, word, seed)
    loop.visited = []
    loop.reading_refs = []
    rng = np.random.default_rng(seed + 104729)
    loop.run_for(START_REFS)
    try:
        if coarse is None:
            coarse, mid = band_search(loop)
        else:
            mid = read_frequency(loop, coarse, FINE_MAX // 2)
        readings = {coarse: mid.word}
        fine_gain = calibrate_gain(loop, coarse, mid)
        gains = settings.gains_for(fine_gain)
        integral = FINE_MAX / 2 + (mid.word - loop.word.value) / fine_gain
        if not 0 <= integral <= FINE_MAX:
            raise CalibrationError(f"the preset integral {integral:.1f} lies off the fine bank", coarse=coarse)
    except CalibrationError as error:
        coarse = coarse if error.coarse is None else error.coarse
        loop.set_codes(coarse, FINE_MAX // 2)
        return ColdLock(coarse, {}, None, None, None, None, loop.gt_code, None, 0, None, loop,
                        flag=f"calibration failed: {error}")
    loop.run_for(DIVIDE_REFS)
    read_frequency(loop, coarse, math.floor(integral + 0.5))
    loop.run_for(CLOSE_REFS)

    # Close through a synchronous divider restart, as at wake.
    start = len(loop.record.word)
    loop.restart(rng.uniform(-0.5, 0.5) if initial_phase is None else initial_phase)
    loop.close(integral, gains, acquisition=True)
    close_reference = loop.reference + 1
    loop.run_for(logic_count("startup", "ACQUIRE_REFS") + 1)
    loop.start_estimator()
    while loop.estimate["attempts"] == 0 and loop.reference < limit_refs:
        loop.step()
    gt_reference = loop.reference + RESOLVE_REFS
    found = run_to_lock(loop, start, limit_refs, settings.lock_confirm_refs)
    pin = None if found is None else loop.record.reference[found] + PIN_LAG_REFS
    lock_at = None if pin is None else max(pin, gt_reference)
    est = loop.estimate
    return ColdLock(coarse, readings, fine_gain, gains, integral, close_reference, loop.gt_code, gt_reference,
                    est["inactive"], lock_at, loop, pin_reference=pin)


@dataclass
class Relock:
    # references from the edge that ends standby to the word that decides the lock, and to the locked pin
    decided: object
    lock_reference: object
    record: Record

    def time(self, reference_hz):
        return None if self.lock_reference is None else self.lock_reference / reference_hz


def relock(held, phase_error_s, drift, seed, limit_refs=250):
    """Standby from a locked loop, then wake with a phase error (s) and a relative drift.

    Relock counts from the REF edge that ends standby to the falling edge on which the locked pin is seen
    high, for the lock the detector then holds.
    """
    loop = copy.deepcopy(held)
    s = loop.settings
    loop.record = Record()
    loop.rng = np.random.default_rng(seed)
    loop.frac = float(loop.rng.uniform())
    loop.estimating = False
    loop.standby()
    wake_reference = loop.reference
    period = loop.period(loop.coarse, loop.fine)
    loop.wake(phase_error_s / period, drift)
    loop.close(loop.integral, loop.gains, acquisition=True)
    found = run_to_lock(loop, 0, wake_reference + limit_refs, s.lock_confirm_refs)
    decided = None if found is None else loop.record.reference[found] - wake_reference
    return Relock(decided, None if decided is None else decided + PIN_LAG_REFS, loop.record)


@dataclass(frozen=True)
class Preset:
    """Codes and state the logic is started from for a step response."""

    coarse: int
    integral: float
    gains: GainSet
    gt_code: int = 16
    acquisition: bool = True
    phase_error: float = 0.0
    drift: float = 0.0


def preset_loop(blocks, settings, word, coarse, integral, seed=0, period_preset=None):
    """A loop at preset codes with its period estimate loaded, ready for a divider restart."""
    loop = Loop(blocks, settings, word, seed)
    loop.coarse = coarse
    loop.fine = min(max(math.floor(integral + 0.5), 0), FINE_MAX)
    if period_preset is None:
        loop.period_estimate = PeriodEstimate.of(loop.period(loop.coarse, loop.fine), blocks.tdc_step)
    else:
        loop.period_estimate = PeriodEstimate(period_preset)
    return loop


def step_response(blocks, settings, word, preset, refs, step="phase", size=0.0, step_at=None,
                  seed=0, ideal=False):
    """Words of the closed loop from a preset, with an optional phase or frequency step.

    The divider is released at reference 0, reference 1 sets the base
    (preset.phase_error, periods, is the phase there) and the filter updates
    from reference 2. A step of size periods (phase, added to the error) or
    relative frequency (frequency) comes at reference step_at. Returns the
    records, phases in DCO periods a reference.
    """
    if step not in ("phase", "frequency"):
        raise LoopError(f"step must be 'phase' or 'frequency', not {step!r}")
    if step == "phase" and step_at is not None and step_at < 2:
        raise LoopError("a phase step before the first filtered word is taken up by the base")
    loop = preset_loop(blocks, settings, word, preset.coarse, preset.integral, seed)
    loop.ideal = ideal
    loop.gt_code = preset.gt_code
    loop.drift = 1.0 + preset.drift
    loop.reference = -1
    loop.restart(preset.phase_error)
    loop.close(preset.integral, preset.gains, acquisition=preset.acquisition)
    for n in range(refs):
        if step_at is not None and n == step_at:
            if step == "phase":
                loop.error += size
            else:
                loop.drift *= 1.0 + size
        loop.step()
    out = loop.record.arrays()
    out["filter_input"] = out["filter_input"] / PHASE_STEPS
    out["word"] = out["word"] / PHASE_STEPS
    return out


# The logic's configuration and its theta, for the loop bench

LITERAL = re.compile(r"^\s*(-)?\s*(?:(\d+)\s*'\s*(s)?\s*([dhb]))?\s*([0-9a-fA-F_]+)\s*$")


def port_value(text):
    """Integer of a port value: a Python integer or a Verilog literal such as 5'd20, -6'sd3 or 4'hF."""
    if isinstance(text, bool):
        return int(text)
    if isinstance(text, int):
        return text
    match = LITERAL.match(str(text))
    if not match:
        raise LoopError(f"can't read the port value {text!r}")
    sign, width, _, base, digits = match.groups()
    radix = {"d": 10, "h": 16, "b": 2, None: 10}[base]
    try:
        value = int(digits.replace("_", ""), radix)
    except ValueError:
        raise LoopError(f"can't read the port value {text!r}") from None
    if width is not None and value >= 1 << int(width):
        raise LoopError(f"port value {text!r} does not fit its width")
    return -value if sign else value


@dataclass(frozen=True)
class LogicConfig:
    """The logic's configuration ports that shape a closed-loop run."""

    word: Word
    coarse: int
    integral: float
    gains: GainSet
    gt_code: int = 16
    cancel: bool = True
    dither: bool = False
    period_preset: Optional[int] = None

    @classmethod
    def from_ports(cls, ports):
        """From the loop bench's port values by its names (n_int, frac, coarse, integral, kp_track_m, ...)."""
        def get(name):
            if name not in ports:
                raise LoopError(f"the configuration has no {name}")
            return port_value(ports[name])

        def gain(name):
            return Gain(get(f"{name}_m"), get(f"{name}_s"))

        word = Word(get("n_int"), get("frac"))
        word.check()
        gains = GainSet(tracking=Gains(gain("kp_track"), gain("ki_track")),
                        acquisition=Gains(gain("kp_acq"), gain("ki_acq")),
                        fine_gain=get("fine_gain"))
        period = get("period") if "period" in ports else None
        return cls(word=word, coarse=get("coarse"), integral=get("integral") / 64, gains=gains,
                   gt_code=get("gt_code"), cancel=bool(get("cancel")), dither=bool(get("dither")),
                   period_preset=period)


@dataclass
class LogicResponse:
    """The model's reference log, one row a REF edge: theta and the lock detector's error (periods) and the flag."""

    theta: np.ndarray
    locked: np.ndarray
    error: np.ndarray


def theta_response(blocks, config, step_s, step_ref, refs, release_ref=1, start_phase=0.0, seed=0,
                   settings=None, shifts=None):
    """The model's theta, one value a REF edge; see logic_response."""
    return logic_response(blocks, config, step_s, step_ref, refs, release_ref, start_phase, seed, settings,
                          shifts).theta


def logic_response(blocks, config, step_s, step_ref, refs, release_ref=1, start_phase=0.0, seed=0,
                   settings=None, shifts=None):
    """The model's theta, lock error and lock flag, one row a REF edge, for a REF phase step, as the logic logs them.

    blocks: model.blocks.Blocks at the corner (period(coarse, fine), tdc_step,
    tdc_offset); from the DCO fit, Blocks(corner, dco.period, tdc_step, tdc_offset).
    config: LogicConfig, or the loop bench's dict of port values.
    Every REF edge from step_ref on comes step_s seconds later. Row k is the
    log line 300 ps after REF edge k (edge 0 the first): theta of the word
    read at edge k - 2, in DCO periods, positive when the DCO lags, 0 before
    the base is set, and locked the detector's flag after that word. The
    divider is released on edge release_ref, so the word
    of edge release_ref + 1 sets the base and row release_ref + 3 holds its
    remainder; start_phase (periods) is that remainder, best taken from the
    logic's own log. With dither on, the model's modulator is the logic's,
    LFSR and all, from the restart on. shifts ({edge: seconds}) moves REF
    further, each edge from its key on, as a ramp of them makes a REF
    frequency step.
    """
    if not isinstance(config, LogicConfig):
        config = LogicConfig.from_ports(config)
    base_ref = release_ref + 1
    if release_ref < 0 or refs < 1:
        raise LoopError("release_ref must not be negative and refs must be positive")
    shifts = dict(shifts or {})
    if step_s:
        shifts[step_ref] = shifts.get(step_ref, 0.0) + step_s
    early = sorted(edge for edge in shifts if edge <= base_ref)
    if early:
        raise LoopError(f"a step at edge {early[0]} lands in the base word at {base_ref}; use start_phase")
    if not -0.5 <= start_phase <= 0.5:
        raise LoopError(f"start_phase {start_phase} is more than half a period from the base")
    settings = replace(settings or Settings(), cancel="fir" if config.cancel else "off",
                       modulator_dither_bits=DITHER_BITS if config.dither else 0)
    loop = preset_loop(blocks, settings, config.word, config.coarse, config.integral, seed, config.period_preset)
    loop.gt_code = config.gt_code
    loop.reference = release_ref - 1
    loop.restart(start_phase)
    loop.close(config.integral, config.gains, acquisition=True)

    words, flags, errors = {}, {}, {}
    for k in range(release_ref, max(refs - THETA_LAG, release_ref)):
        if k in shifts:
            loop.shift_reference(shifts[k])
        words[k] = loop.step()
        flags[k] = loop.detector.locked
        errors[k] = loop.record.lock_error[-1]
    rows = range(-THETA_LAG, refs - THETA_LAG)
    return LogicResponse(theta=np.array([words.get(k, 0) / PHASE_STEPS for k in rows]),
                         locked=np.array([flags.get(k, False) for k in rows], dtype=bool),
                         error=np.array([errors.get(k, 0.0) for k in rows]))
