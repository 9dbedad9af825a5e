"""The model bench's figures, each from runs of model.loop."""

import copy
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.signal import welch

from model import loop as L
from model.measure import band_power

# both ends of the range and the middle
RELOCK_WORDS = (18 + 2 ** -10, 20.625, 25.3, 25.9, 26.0)
CANCELLATION_WORD = 20.625
PHASE_ERROR_S = 200e-12
# The base word takes whole periods out of a wake error, so an error within +-200 ps leaves the loop at most
# half a period. Each relock case set adds that worst remainder, just inside half a period, to +-200 ps.
REMAINDER_SHARE = 0.49
DRIFT = 0.002
# The band reaches f_ref/20 below the null at f_ref/2. It stops short of 7 f_ref/16, where a
# short modulator pattern puts a tone that is no noise at f_ref/2.
CANCELLATION_BAND = 1 / 20
FLOOR_MARGIN_DB = 15.0
# The floor near f_ref/2 is the fine code's quantization, made of lines that depend on where the loop locks
# against the TDC's taps. It moves by up to 5 dB from start to start but stays put along one record, so each
# level is the mean band power over a fixed set of starts, and a record need not be long.
CANCELLATION_SEEDS = range(128)
SPECTRUM_REFS = 4096
SEGMENT = 1024
MIN_RECORD = 4 * SEGMENT
# LFSR steps a seed moves the dither ahead before the records, about 455 references at 18 bits
DITHER_STRIDE = 8191
JITTER_BAND = (100e3, 100e6)
# A search that leaves the target this far from the band's centre (in coarse steps) is possible
# because of reading error, so those bands are relocked from too.
HELD_BAND_REACH = 0.6


class FigureError(RuntimeError):
    """A figure could not be measured honestly from the model."""


# Relock

@dataclass
class RelockCase:
    word: float
    coarse: int
    phase_error_s: float
    drift: float
    seed: int
    # to the locked pin, and to the word that decides the lock
    references: object
    decided: object = None

    def nanoseconds(self, reference_hz):
        return None if self.references is None else 1e9 * self.references / reference_hz


def held_states(blocks, settings, word, seed=0, settle_refs=200):
    """Locked loops the band search can leave at this word: its own choice and near neighbours."""
    cold = L.cold_lock(blocks, settings, word, seed)
    if not cold.locked:
        raise FigureError(f"model does not lock at N = {word} from a cold start")
    cold.loop.run_for(settle_refs)
    states = [cold.loop]
    target = L.Word.of(word).value
    step = centre_step(blocks, cold.coarse)
    for neighbour in (cold.coarse - 1, cold.coarse + 1):
        if not 0 <= neighbour <= L.COARSE_MAX:
            continue
        centre = settings.reference_period / blocks.period(neighbour, L.FINE_MAX // 2)
        if abs(centre / target - 1) <= HELD_BAND_REACH * step:
            other = L.cold_lock(blocks, settings, word, seed, coarse=neighbour)
            if other.locked:
                other.loop.run_for(settle_refs)
                states.append(other.loop)
    return states


def centre_step(blocks, coarse):
    """Relative frequency step between this band's centre and its neighbour's."""
    here = 1 / blocks.period(coarse, L.FINE_MAX // 2)
    other = coarse + 1 if coarse < L.COARSE_MAX else coarse - 1
    return abs(here * blocks.period(other, L.FINE_MAX // 2) - 1)


def relock_phase_errors(held):
    """Wake phase errors in seconds: +-200 ps and the largest remainder the base can leave."""
    remainder = REMAINDER_SHARE * held.period(held.coarse, held.fine) / held.drift
    return (PHASE_ERROR_S, -PHASE_ERROR_S, remainder, -remainder)


def relock_cases(blocks, settings, words=RELOCK_WORDS, seeds=range(20)):
    cases = []
    for word in words:
        for held in held_states(blocks, settings, word):
            for phase_error in relock_phase_errors(held):
                for drift in (DRIFT, -DRIFT):
                    for seed in seeds:
                        result = L.relock(held, phase_error, drift, seed)
                        cases.append(RelockCase(word, held.coarse, phase_error, drift, seed,
                                                result.lock_reference, result.decided))
    return cases


def worst_relock(cases):
    """The slowest case; a case that never relocked is the worst."""
    if not cases:
        raise FigureError("no relock cases ran")
    failed = [c for c in cases if c.references is None]
    if failed:
        return failed[0]
    return max(cases, key=lambda c: c.references)


# Cold lock

def cold_locks(blocks, settings, words=RELOCK_WORDS, seeds=range(5)):
    results = []
    for word in words:
        for seed in seeds:
            results.append((word, seed, L.cold_lock(blocks, settings, word, seed)))
    return results


def search_max_hz(results):
    """Highest frequency any band search visited, which the divider must count at this corner."""
    return max(max(r.loop.visited) for _, _, r in results)


# Cancellation

def phase_psd(output_phase, reference_hz):
    """One-sided PSD of the DCO phase at the reference edges, in periods squared per Hz."""
    phase = np.asarray(output_phase, dtype=float)
    if phase.ndim != 1 or phase.size < MIN_RECORD:
        raise FigureError(f"phase record of {phase.size} references is too short for a spectrum "
                          f"(at least {MIN_RECORD})")
    if not np.all(np.isfinite(phase)):
        raise FigureError("phase record holds NaN or infinite values")
    return welch(phase, fs=reference_hz, window="hann", nperseg=SEGMENT, detrend="linear")


def record_band_power(record, reference_hz, band):
    f, psd = phase_psd(record, reference_hz)
    return band_power(f, psd, *band)


def mean_band_power(records, reference_hz, band):
    """Band power of each record's spectrum, averaged in power over the records."""
    powers = [record_band_power(record, reference_hz, band) for record in records]
    if not powers:
        raise FigureError("no phase record to measure")
    return float(np.mean(powers))


def run_phase(held, mode, refs=SPECTRUM_REFS, gt_scale=None, settle=256):
    """Output phase at the reference edges over refs references, after settle references in this mode."""
    loop = copy.deepcopy(held)
    loop.settings = replace(loop.settings, cancel=mode)
    loop.gt_scale = gt_scale
    loop.record = L.Record()
    loop.run_for(settle + refs)
    return np.asarray(loop.record.output_phase[settle:], dtype=float)


@dataclass
class Cancellation:
    gt_codes: tuple
    band_hz: tuple
    off: float
    on: float
    floor: float
    # headroom of each start alone, in dB
    headrooms_db: tuple = ()

    @property
    def gt_code(self):
        return self.gt_codes[0]

    @property
    def db(self):
        return 10 * math.log10(self.off / self.on)

    @property
    def headroom_db(self):
        return 10 * math.log10(self.off / self.floor)


def cancellation_start(blocks, settings, word, seed):
    """A locked loop from a cold start, its dither moved on by the seed."""
    cold = L.cold_lock(blocks, settings, word, seed)
    held = copy.deepcopy(cold.loop)
    held.modulator.lfsr.word(seed * DITHER_STRIDE)
    return cold.gt_code, held


def cancellation_levels(blocks, settings, word=CANCELLATION_WORD, seeds=CANCELLATION_SEEDS, refs=SPECTRUM_REFS):
    """Modulator noise near f_ref/2 with the FIR cancellation on, off, and with g_T P subtracted in full.

    Each start runs the three modes from one locked state. The seeds move the DCO's start phase, the
    restart phase and the dither's place in its LFSR sequence.
    """
    fr = settings.reference_hz
    band = (fr / 2 - CANCELLATION_BAND * fr, fr / 2)
    modes = (("fir", None), ("off", None), ("full", 1.0))
    records = {mode: [] for mode, _ in modes}
    codes = []
    for seed in seeds:
        code, held = cancellation_start(blocks, settings, word, seed)
        codes.append(code)
        for mode, scale in modes:
            records[mode].append(run_phase(held, mode, refs, scale))
    levels = {mode: mean_band_power(records[mode], fr, band) for mode, _ in modes}
    headrooms = tuple(10 * math.log10(record_band_power(off, fr, band) / record_band_power(floor, fr, band))
                      for off, floor in zip(records["off"], records["full"]))
    return Cancellation(tuple(codes), band, levels["off"], levels["fir"], levels["full"], headrooms)


def cancellation(blocks, settings, word=CANCELLATION_WORD, seeds=CANCELLATION_SEEDS, refs=SPECTRUM_REFS):
    """Modulator noise near f_ref/2 with the FIR cancellation on against off, after g_T trim.

    Measured in the configuration given, the reset one by default: without the
    dither 5/8 repeats every 16 references and puts nothing at f_ref/2. The
    floor runs subtract g_T P in full and show what is left without the
    modulator's noise; off must stand well above it.
    """
    result = cancellation_levels(blocks, settings, word, seeds, refs)
    if result.headroom_db < FLOOR_MARGIN_DB:
        raise FigureError(f"modulator noise with cancellation off stands only {result.headroom_db:.1f} dB "
                          f"above the floor near f_ref/2; the measurement can't show the row")
    return result


# Bandwidth

def local_fine_gain(blocks, settings, coarse, fine):
    """DCO gain at a code, in periods a reference per fine code (central difference)."""
    low, high = max(fine - 1, 0), min(fine + 1, L.FINE_MAX)
    fr = settings.reference_hz
    return (1 / blocks.period(coarse, low) - 1 / blocks.period(coarse, high)) / fr / (high - low)


def realised_gains(blocks, settings, cold, tracking=True):
    """Kp and Ki in periods a reference per period, from the calibrated codes and the true DCO gain."""
    fine = int(round(np.mean(cold.loop.record.fine[-64:])))
    gain = local_fine_gain(blocks, settings, cold.coarse, fine)
    gains = cold.gains.tracking if tracking else cold.gains.acquisition
    kp = cold.gains.proportional_codes(gains.proportional) * gain
    ki = cold.gains.integral_codes(gains.integral) * gain
    return kp, ki


def bandwidth(blocks, settings, cold):
    kp, ki = realised_gains(blocks, settings, cold)
    return L.bandwidth_hz(kp, ki, settings.code_latency, settings.reference_hz)


# Jitter

def interpolation(f, reference_hz):
    """Power ratio of the DCO's continuous phase to its samples at the reference edges."""
    return np.sinc(f / reference_hz) ** 4


def phase_noise_terms(blocks, settings, cold, dco_noise=None, points=4000):
    """One-sided output phase PSD of each source (periods^2/Hz) over JITTER_BAND, and the DCO period."""
    fr = settings.reference_hz
    f = np.geomspace(*JITTER_BAND, points)
    kp, ki = realised_gains(blocks, settings, cold)
    transfer = L.reference_transfer(f, kp, ki, settings.code_latency, fr)
    error_transfer = 1 - transfer
    z = np.exp(2j * np.pi * f / fr)
    smooth = interpolation(f, fr)
    fine = int(round(np.mean(cold.loop.record.fine[-64:])))
    period = blocks.period(cold.coarse, fine)
    steps = period / blocks.tdc_step
    terms = {}

    # modulator residue after cancellation, from the modulator's own sequence
    word = L.Word.of(cold.loop.word.value)
    bits = L.active_dither_bits(word.fraction, settings.modulator_dither_bits)
    _, p = L.mash_sequence(word.fraction, 16384, bits)
    g = cold.gt_code / 16
    moving = np.convolve(p, np.ones(L.MA_TAPS) / L.MA_TAPS)[:p.size]
    residue = (p - g * (p - moving))[64:]
    fres, sres = welch(residue, fs=fr, window="hann", nperseg=SEGMENT, detrend="constant")
    terms["residue"] = np.abs(transfer) ** 2 * np.interp(f, fres, sres) * smooth

    # TDC and phase-word quantization, white at the detector
    variance = (1 / steps) ** 2 / 12 + (1 / L.PHASE_STEPS) ** 2 / 12
    terms["tdc"] = np.abs(transfer) ** 2 * 2 * variance / fr * smooth

    # fine-code quantization, a frequency error at the DCO
    gain = local_fine_gain(blocks, settings, cold.coarse, fine)
    shaping = np.abs(1 - 1 / z) ** 2 if settings.fine_dither else 1.0
    path = np.abs(L.dco_path(z, settings.code_latency)) ** 2
    terms["fine"] = np.abs(error_transfer) ** 2 * path * gain ** 2 * shaping * 2 / 12 / fr * smooth

    if dco_noise is not None:
        terms["dco"] = np.abs(error_transfer) ** 2 * dco_noise.phase_psd(f) / (2 * np.pi) ** 2
    return f, terms, period


def jitter_terms(blocks, settings, cold, dco_noise=None):
    """Integrated jitter of each source (s rms) over JITTER_BAND at the locked code."""
    f, terms, period = phase_noise_terms(blocks, settings, cold, dco_noise)
    return {name: period * math.sqrt(np.trapezoid(psd, f)) for name, psd in terms.items()}


def write_phase_noise(path, f, terms):
    """Single-sideband phase noise of each source in dBc/Hz, as CSV."""
    names = sorted(terms)
    rows = [",".join(["offset_hz"] + [f"{n}_dbc_hz" for n in names])]
    for k, offset in enumerate(f):
        values = [10 * math.log10((2 * np.pi) ** 2 * terms[n][k] / 2) for n in names]
        rows.append(",".join([f"{offset:.6g}"] + [f"{v:.3f}" for v in values]))
    path.write_text("\n".join(rows) + "\n")


def total_jitter(terms):
    return math.sqrt(sum(v ** 2 for v in terms.values()))
