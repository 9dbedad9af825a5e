#!/usr/bin/env python3
"""DCO bench: range, band overlap, steps, fine gain and power, from transistor transients at one corner."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import cpu_budget  # noqa: E402
import dco_figures as fig  # noqa: E402
from model import dco_fit  # noqa: E402
from model.dco_fit import DcoFitError  # noqa: E402

RANGE_LOW_HZ = 4.5e9
RANGE_HIGH_HZ = 6.5e9
TARGET_HZ = 5.15625e9
POWER_HZ = 6.25e9
FULL = dco_fit.FINE_CELLS
# the model picks extra transitions to measure, the worst it predicts first
EXTRA_TRANSITIONS = 2


def measure_transition(runner, coarse):
    for code in ((coarse, 0), (coarse, FULL), (coarse + 1, 0)):
        runner.measure(*code)


def frequencies(runner):
    return {key: run.frequency for key, run in runner.runs.items()}


def predicted_overlaps(model):
    table = {}
    for c in range(dco_fit.COARSE_MAX + 1):
        for n in (0, FULL):
            table[(c, n)] = model.frequency(c, n)
    return {c: fig.overlap_steps(table, c) for c in range(dco_fit.COARSE_MAX)}


def end_band(model, target):
    coarse, _ = model.codes_for(target)
    return min(coarse, dco_fit.COARSE_MAX - 1)


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise DcoFitError("SIGNOFF_DIR is not set")
    runner = dco_fit.Runner(header, netlist, Path(work) / "dco")

    # fit set, then every binary carry
    for code in dco_fit.FIT_CODES:
        runner.measure(*code)
    for c in fig.CARRIES:
        measure_transition(runner, c)
    model = dco_fit.fit_period_model(runner.table())

    # the transitions the model ranks worst, measured too
    ranked = sorted(predicted_overlaps(model).items(), key=lambda item: item[1])
    judged = set(fig.CARRIES)
    for c, _ in ranked:
        if len(judged) >= len(fig.CARRIES) + EXTRA_TRANSITIONS:
            break
        if c not in judged:
            measure_transition(runner, c)
            judged.add(c)

    # range ends and the fine spare there
    low_band = end_band(model, RANGE_LOW_HZ)
    high_band = end_band(model, RANGE_HIGH_HZ)
    for c in (low_band, high_band):
        measure_transition(runner, c)

    # steps and fine gain near the fractional test point
    target_coarse, target_fine = model.codes_for(TARGET_HZ)
    target_coarse = min(target_coarse, dco_fit.COARSE_MAX - 1)
    mid = FULL // 2
    for code in ((target_coarse, 0), (target_coarse, FULL), (target_coarse, mid - 16),
                 (target_coarse, mid + 16), (target_coarse, mid), (target_coarse + 1, mid),
                 (target_coarse + 1, 0), (target_coarse, target_fine)):
        runner.measure(*code)

    # power at the spur test point
    power_coarse, power_fine = model.codes_for(POWER_HZ)
    power_run = runner.measure(power_coarse, power_fine)

    f = frequencies(runner)
    overlap, worst = fig.worst_overlap(f, sorted(judged))
    kdco = (f[(target_coarse, mid - 16)] - f[(target_coarse, mid + 16)]) / 32
    step = f[(target_coarse, mid)] - f[(target_coarse + 1, mid)]
    final = dco_fit.fit_period_model(runner.table())
    errors = dco_fit.fit_errors(final, runner.table())
    model_worst = min(predicted_overlaps(final).values())

    print("# measured by transient: every figure below except those named model_*")
    print(f"# measured codes: {len(runner.runs)}; overlap judged at transitions {sorted(judged)}")
    print(f"f_high_ghz = {f[(0, 0)] * 1e-9:.4f}")
    print(f"f_low_ghz = {f[(dco_fit.COARSE_MAX, FULL)] * 1e-9:.4f}")
    print(f"overlap_steps = {overlap:.3f}")
    print(f"overlap_worst_code = {worst}")
    print(f"fine_spare_low_pct = {fig.fine_spare_pct(f, low_band, RANGE_LOW_HZ):.3f}")
    print(f"fine_spare_high_pct = {fig.fine_spare_pct(f, high_band, RANGE_HIGH_HZ):.3f}")
    print(f"fine_span_steps = {fig.fine_span_steps(f, target_coarse):.3f}")
    print(f"coarse_step_mhz = {step * 1e-6:.3f}")
    print(f"fine_step_mhz = {(f[(target_coarse, 0)] - f[(target_coarse, FULL)]) / FULL * 1e-6:.4f}")
    print(f"kdco_mhz_per_lsb = {kdco * 1e-6:.4f}")
    print(f"target_coarse = {target_coarse}")
    print(f"target_fine = {target_fine}")
    print(f"target_freq_ghz = {f[(target_coarse, target_fine)] * 1e-9:.4f}")
    print(f"power_mw = {power_run.power * 1e3:.4f}")
    print(f"power_freq_ghz = {power_run.frequency * 1e-9:.4f}")
    print(f"power_coarse = {power_coarse}")
    print(f"power_fine = {power_fine}")
    print(f"rise_ps = {power_run.rise * 1e12:.2f}")
    print(f"fall_ps = {power_run.fall * 1e12:.2f}")
    print(f"duty_pct = {100 * power_run.duty:.2f}")
    print(f"model_overlap_steps = {model_worst:.3f}")
    print(f"model_error_pct = {100 * max(abs(e) for e in errors.values()):.4f}")
    cpu_budget.report("dco")


if __name__ == "__main__":
    try:
        main()
    except (DcoFitError, fig.FigureError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
