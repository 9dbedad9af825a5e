#!/usr/bin/env python3
"""Model bench: DCO and TDC measured at the corner, then the model's rows."""

import math
import os
import sys
import time
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, figures, loop  # noqa: E402
import cpu_budget  # noqa: E402

RELOCK_SEEDS = range(50)
COLD_SEEDS = range(5)


def report(name, value):
    if value is None or not math.isfinite(value):
        raise figures.FigureError(f"{name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


def main():
    started = time.time()
    parameters = blocks.measure_corner()
    print(f"# {parameters.corner}: TDC step {parameters.tdc_step * 1e12:.2f} ps, "
          f"offset {parameters.tdc_offset * 1e12:.1f} ps, blocks measured in {time.time() - started:.0f} s",
          file=sys.stderr)
    status = model_figures(parameters)
    cpu_budget.report("model")
    return status


def model_figures(parameters, settings=None):
    settings = settings or loop.Settings()
    fr = settings.reference_hz
    report("tdc_step_ps", parameters.tdc_step * 1e12)

    # cold lock: band search, gain calibration, g_T estimate, lock
    colds = figures.cold_locks(parameters, settings, seeds=COLD_SEEDS)
    unlocked = [(word, seed, c) for word, seed, c in colds if not c.locked]
    if unlocked:
        # No lock came within the start's length (a flagged calibration never locks), so that length is a lower
        # bound of the cold lock, and it lies past the limit. The other rows need a locked loop and are left
        # unprinted, which fails them.
        for word, seed, c in unlocked:
            print(f"# no cold lock at N = {word}, seed {seed}: {c.flag or 'no lock declared'}", file=sys.stderr)
        print(f"# cold_lock_us is the length of the start without lock, a lower bound; the rows after it are "
              f"not measured", file=sys.stderr)
        report("cold_lock_us", 1e6 * loop.COLD_LIMIT_REFS / fr)
        return 0
    slowest_word, slowest_seed, slowest = max(colds, key=lambda item: item[2].lock_reference)
    print(f"# slowest cold start: N = {slowest_word}, seed {slowest_seed}, locked pin at reference "
          f"{slowest.pin_reference}, g_T estimate at {slowest.gt_reference}, from the START write",
          file=sys.stderr)
    report("cold_lock_us", 1e6 * max(c.lock_time(fr) for _, _, c in colds))
    report("search_max_ghz", figures.search_max_hz(colds) / 1e9)

    # bandwidth and gains at the cancellation word
    cold = next(c for word, seed, c in colds if word == figures.CANCELLATION_WORD and seed == 0)
    report("bandwidth_mhz", figures.bandwidth(parameters, settings, cold) / 1e6)
    report("fine_gain_word", cold.gains.fine_gain)
    report("gt_code", cold.gt_code)
    track, acquire = cold.gains.tracking, cold.gains.acquisition
    print(f"# gains (mantissa/shift) at {settings.code_latency} references of latency: tracking Kp {track.proportional}, "
          f"Ki {track.integral}; acquisition Kp {acquire.proportional}, Ki {acquire.integral}", file=sys.stderr)

    # relock from standby
    cases = figures.relock_cases(parameters, settings, seeds=RELOCK_SEEDS)
    worst = figures.worst_relock(cases)
    if worst.references is None:
        raise figures.FigureError(f"no relock at N = {worst.word}, coarse {worst.coarse}, "
                                  f"{worst.phase_error_s * 1e12:+.0f} ps, drift {worst.drift:+.3%}, seed {worst.seed}")
    print(f"# worst relock: N = {worst.word}, coarse {worst.coarse}, {worst.phase_error_s * 1e12:+.0f} ps, "
          f"drift {worst.drift:+.3%}, seed {worst.seed}; locked pin at {worst.nanoseconds(fr):.0f} ns, "
          f"deciding word at {1e9 * worst.decided / fr:.0f} ns", file=sys.stderr)
    for word in figures.RELOCK_WORDS:
        at_word = figures.worst_relock([c for c in cases if c.word == word])
        print(f"# worst relock at N = {word}: {at_word.nanoseconds(fr):.0f} ns to the locked pin", file=sys.stderr)
    at_200 = figures.worst_relock([c for c in cases if abs(c.phase_error_s) == figures.PHASE_ERROR_S])
    print(f"# worst relock at +-200 ps alone: {at_200.nanoseconds(fr):.0f} ns", file=sys.stderr)
    report("relock_ns", worst.nanoseconds(fr))

    # noise rows in the reset configuration
    print(f"# noise rows: dither {settings.modulator_dither_bits} bits, cancellation {settings.cancel}, "
          f"g_T code {cold.gt_code} from the estimator", file=sys.stderr)

    # modulator noise near f_ref/2, cancellation on against off, averaged over starts
    before = cpu_budget.cpu_min()
    result = figures.cancellation(parameters, settings)
    headrooms = result.headrooms_db
    print(f"# cancellation over {len(headrooms)} starts of {figures.SPECTRUM_REFS} references: g_T codes "
          f"{sorted(set(result.gt_codes))}, headroom of one start alone {min(headrooms):.1f} to "
          f"{max(headrooms):.1f} dB, {60 * (cpu_budget.cpu_min() - before):.1f} CPU-seconds", file=sys.stderr)
    report("cancellation_db", result.db)
    report("cancellation_headroom_db", result.headroom_db)

    # jitter terms; the total needs the DCO's own noise
    noise = getattr(parameters, "dco_noise", None)
    terms = figures.jitter_terms(parameters, settings, cold, noise)
    if os.environ.get("SIGNOFF_DIR"):
        offsets, spectra, _ = figures.phase_noise_terms(parameters, settings, cold, noise)
        figures.write_phase_noise(Path(os.environ["SIGNOFF_DIR"]) / "phase_noise.csv", offsets, spectra)
    for name, value in terms.items():
        report(f"jitter_{name}_ps", value * 1e12)
    if "dco" in terms:
        report("jitter_ps", figures.total_jitter(terms) * 1e12)
    else:
        print("# jitter_ps not given: no DCO impulse-sensitivity and .noise data at this corner", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(1)
