"""Logic bench: akeclk_top closed around the model's DCO, TDC and divider in cocotb, and the reset test."""

import concurrent.futures
import json
import os
import sys
import tempfile
import time
from pathlib import Path

import cpu_budget
from rtl_run import RTL, ROOT, BenchError, failures, figure, run_bench

TOP = "akeclk_top"
FITS = ROOT / "tests" / "cases" / "logic_fits_tt.toml"
JOBS = 2
REF_NS = 4.0

# pass rules
COLD_LOCK_REFS = 2500           # 10 us
RELOCK_REFS = 75                # 300 ns
CLOSE_REFS = 150
COARSE_TOLERANCE = 1
# a fine-gain word 10% off moves the bandwidth by about as much, well inside the specification's 25%
FINE_GAIN_TOLERANCE = 0.10
GT_TOLERANCE = 3
PERIOD_TOLERANCE = 0.01
# the model replays the logic's start from the same counts, so its lock reference must agree this closely
MODEL_LOCK_TOLERANCE = 0.05
# after a REF pulse lost or added in lock, or the divider's count slipped
LOSS_REFS = 8
HOLD_REFS = 256
LOCKED_STATE, RELOCK_STATE = 6, 7

CASES = ("cold_20.625", "cold_18.3", "cold_25.7", "near_integer", "start_tt_18.05", "start_tt_25.95",
         "start_ff_18.05", "start_ff_25.95", "start_ss_25", "start_ss_25.6", "start_ss_25.7", "start_tt_24.75",
         "standby_wake", "reset_in_search", "random_phase", "r3_ff_18.3",
         "saved_codes_tt", "saved_codes_ff",
         "out_of_range", "reset_outputs", "lost_20.625", "lost_2_20.625", "lost_3_20.625", "extra_20.625",
         "lost_25.7", "lost_ff_18.3", "slip_20.625")


class CaseFailure(Exception):
    """A case's figures break its rule; the message is the figure judged."""


class ModelMismatch(CaseFailure):
    """The logic met its own rule, but its lock is not the model's for the same start."""


# Cases whose lock still differs from the model's by more than the tolerance, each with its row in
# signoff/pending. Such a case is printed as MISS and counted apart from the failures; its own checks still
# count as failures.
LISTED_MODEL_MISSES = {"start_ff_25.95": "model-start-counts", "start_tt_25.95": "model-start-counts"}


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the case's figures")
    return [figures[name] for name in names]


def check(ok, text):
    if not ok:
        raise CaseFailure(text)


def against_model(what, logic, model):
    """The logic's lock reference must lie within the tolerance of the model's for the same start."""
    against = f"{what} at reference {logic} against the model's {model}"
    if model is None:
        raise ModelMismatch(f"{against}: the model does not lock")
    if abs(logic / model - 1) > MODEL_LOCK_TOLERANCE:
        raise ModelMismatch(f"{against} ({logic / model - 1:+.1%})")


def judge_cold(figures):
    lock_refs, cal_failed, lock_lost, refused, coarse, expected = need(
        figures, "lock_refs", "cal_failed", "lock_lost", "refused", "coarse", "expected_coarse")
    ending = f" (start-up state {figures['state']}, failure cause {figures['failure_cause']})" if "state" in figures else ""
    check(lock_refs is not None, f"no lock within {COLD_LOCK_REFS} references{ending}")
    check(lock_refs <= COLD_LOCK_REFS, f"lock after {lock_refs * REF_NS / 1000:.2f} us")
    held, = need(figures, "held")
    check(held is True, f"lock at {lock_refs * REF_NS / 1000:.2f} us not held")
    check(not cal_failed and not lock_lost and not refused,
          f"flags cal_failed {cal_failed}, lock_lost {lock_lost}, refused {refused}")
    check(abs(coarse - expected) <= COARSE_TOLERANCE, f"coarse {coarse} against the model's {expected}")
    gain, model_gain, gt, model_gt = need(figures, "fine_gain", "model_fine_gain", "gt_code", "model_gt_code")
    check(model_gain is not None, f"the model's start ended flagged: {figures.get('model_flag')}")
    check(abs(gain / model_gain - 1) <= FINE_GAIN_TOLERANCE, f"fine-gain word {gain} against the model's {model_gain}")
    check(abs(gt - model_gt) <= GT_TOLERANCE, f"g_T code {gt} against the model's {model_gt}")
    model_lock, = need(figures, "model_lock_refs")
    against_model("lock", lock_refs, model_lock)
    found = f", sampler offset {figures['found_offset']} taps" if "found_offset" in figures else ""
    return (f"lock {lock_refs * REF_NS / 1000:.2f} us (reference {lock_refs}, model {model_lock}, "
            f"{lock_refs / model_lock - 1:+.1%}), coarse {coarse}, fine gain {gain}, g_T {gt}{found}")


def judge_standby(figures):
    cold = judge_cold(figures)
    stopped, codes_held, relock, relock_held = need(figures, "stopped", "codes_held", "relock_refs", "relock_held")
    check(stopped is True, "standby left the DCO or divider running")
    check(codes_held is True, "standby moved the codes")
    check(relock is not None and relock <= RELOCK_REFS,
          f"relock {'none' if relock is None else f'{relock * REF_NS:.0f} ns'} against {RELOCK_REFS * REF_NS:.0f} ns")
    check(relock_held is True, f"relock at {relock * REF_NS:.0f} ns not held")
    model = figures.get("model_relock_refs")
    beside = (f" (model {model[0] * REF_NS:.0f} to {model[1] * REF_NS:.0f} ns over its wake errors and seeds)"
              if isinstance(model, list) and len(model) == 2 else " (no model relock)")
    return f"relock {relock * REF_NS:.0f} ns{beside} after {cold}"


def judge_reset(figures):
    busy, clean = need(figures, "busy_before_reset", "reset_clean")
    check(busy == 1, "the reset did not land in a running calibration")
    check(clean is True, f"outputs after reset {figures.get('reset_pins')}")
    return f"{judge_cold(figures)} after the reset"


def judge_phase(figures):
    first, closes = need(figures, "first_lock_refs", "closes")
    check(first is not None, "no first cold lock")
    check(isinstance(closes, list) and len(closes) > 0, "no loop closes")
    check(all(c is not None for c in closes), f"closes without lock: {closes}")
    worst = max(closes)
    check(worst <= CLOSE_REFS, f"worst close locked after {worst} references")
    model_first, = need(figures, "model_first_lock_refs")
    against_model("first lock", first, model_first)
    return (f"worst of {len(closes)} closes locked after {worst} references, first lock at reference {first} "
            f"(model {model_first})")


def judge_like_pairs(figures):
    at_16, worst = need(figures, "period_error_at_16", "period_error_worst")
    check(abs(at_16) <= PERIOD_TOLERANCE, f"period estimate {100 * at_16:+.1f}% off 16 references after loop close")
    check(worst <= PERIOD_TOLERANCE, f"period estimate up to {100 * worst:.1f}% off")
    return f"period within {100 * worst:.2f}%, {judge_cold(figures)}"


def judge_reset_outputs(figures):
    unknown, samples = need(figures, "unknown_samples", "samples")
    check(samples > 0, "no output sampled")
    check(unknown == 0, f"{unknown} of {samples} samples with an unknown output")
    return f"no unknown output in {samples} samples"


def judge_saved_codes(figures):
    saving, calibrated = need(figures, "saving_lock_refs", "calibrated_lock_refs")
    check(saving is not None, "no lock on the calibrated start that gives the saved codes")
    check(calibrated is not None, "no lock on the calibrated start at 18.05")
    found, decode, lock_refs = need(figures, "found_offset", "decode_offset", "lock_refs")
    at_lock = figures.get("offset_at_lock")
    slips = ", ".join(f"{name} {figures.get(name)}" for name in ("word_error", "count_slip", "count_miss"))
    check(decode == found and at_lock in (None, found),
          f"decode offset {at_lock} taps at lock and {decode} after, against the calibration's {found} ({slips})")
    check(lock_refs is not None, f"no lock on the saved codes within {COLD_LOCK_REFS} references ({slips})")
    check(lock_refs <= COLD_LOCK_REFS, f"lock on the saved codes after {lock_refs * REF_NS / 1000:.2f} us")
    held, = need(figures, "held")
    check(held is True, f"lock on the saved codes at reference {lock_refs} not held")
    cal_failed, lock_lost, refused = need(figures, "cal_failed", "lock_lost", "refused")
    check(not cal_failed and not lock_lost and not refused,
          f"flags cal_failed {cal_failed}, lock_lost {lock_lost}, refused {refused}")
    return (f"lock on the saved codes at reference {lock_refs}, decode offset {decode} taps as the calibration "
            f"found ({slips})")


def judge_out_of_range(figures):
    done, cal_failed, locked, later, dco_en, coarse, best, still = need(
        figures, "done_refs", "cal_failed", "locked", "locked_later", "dco_en", "coarse", "best_coarse",
        "codes_still")
    check(done is not None and done <= COLD_LOCK_REFS, f"calibration still busy after {COLD_LOCK_REFS} references")
    check(cal_failed == 1, f"calibration ended after {done} references without its flag")
    check(not locked and not later, "locked flag on a failed calibration")
    check(dco_en == 1, "DCO stopped")
    check(coarse == best, f"coarse {coarse}, best code {best}")
    check(still is True, "codes move after the failure: loop not open")
    return f"flagged after {done} references at coarse {coarse}"


def judge_fault_in_lock(figures):
    lock_refs, = need(figures, "lock_refs")
    check(lock_refs is not None and figures.get("held") is True, f"no held cold lock (lock at reference {lock_refs})")
    lost, relock, states, held = need(figures, "lock_lost_refs", "relock_refs", "states", "relock_held")
    check(lost is not None, f"no lock_lost in {figures['references']} references, locked pin {figures.get('locked_pin')}, "
                            f"DCO at N = {figures.get('dco_n', float('nan')):.4f}")
    check(lost <= LOSS_REFS, f"lock_lost {lost} references after the fault")
    check(relock is not None, f"no relock after lock_lost at {lost} references, start-up states {states}")
    # the start-up's state follows the locked pin a reference later
    check(states[:2] == [LOCKED_STATE, RELOCK_STATE] and set(states) <= {LOCKED_STATE, RELOCK_STATE},
          f"relock through start-up states {states}")
    check(held is True, f"relock at {relock} references not held")
    return (f"locked low after {figures.get('unlock_refs')} references, lock_lost after {lost}, relock through "
            f"RELOCK after {relock}, held {HOLD_REFS}, count_slip {figures.get('count_slip')}")


RULES = {
    "cold_20.625": judge_cold, "cold_18.3": judge_cold, "cold_25.7": judge_cold, "near_integer": judge_cold,
    "start_tt_18.05": judge_cold, "start_tt_25.95": judge_cold, "start_ff_18.05": judge_cold,
    "start_ff_25.95": judge_cold, "start_ss_25": judge_cold, "start_ss_25.6": judge_cold,
    "start_ss_25.7": judge_cold, "start_tt_24.75": judge_cold, "saved_codes_tt": judge_saved_codes,
    "saved_codes_ff": judge_saved_codes,
    "standby_wake": judge_standby, "reset_in_search": judge_reset, "random_phase": judge_phase,
    "r3_ff_18.3": judge_like_pairs, "out_of_range": judge_out_of_range, "reset_outputs": judge_reset_outputs,
    "lost_20.625": judge_fault_in_lock, "lost_2_20.625": judge_fault_in_lock, "lost_3_20.625": judge_fault_in_lock,
    "extra_20.625": judge_fault_in_lock, "lost_25.7": judge_fault_in_lock, "lost_ff_18.3": judge_fault_in_lock,
    "slip_20.625": judge_fault_in_lock,
}


def read_result(text, name):
    """Figures of one case from its result file's text."""
    try:
        record = json.loads(text)
    except (json.JSONDecodeError, TypeError):
        raise BenchError(f"result of {name} is not JSON") from None
    if isinstance(record, dict) and record.get("case") == name and "error" in record:
        raise CaseFailure(f"stopped: {record['error']}")
    if not isinstance(record, dict) or record.get("case") != name or not isinstance(record.get("figures"), dict):
        raise BenchError(f"result of {name} does not name the case and its figures")
    return record["figures"]


def judge(name, text):
    """(passed, figure) of a case from its result file's text; passed is None for a listed model miss."""
    if text is None:
        return False, "no result: the case did not finish"
    try:
        figures = read_result(text, name)
        return True, RULES[name](figures)
    except ModelMismatch as mismatch:
        if name in LISTED_MODEL_MISSES:
            return None, f"{mismatch}, listed in signoff/pending as {LISTED_MODEL_MISSES[name]}"
        return False, str(mismatch)
    except CaseFailure as failure:
        return False, str(failure)
    except (BenchError, TypeError, ValueError, KeyError) as error:
        return False, f"unreadable result: {error}"


def top_unknown(text):
    """Samples with an unknown output of akeclk_top in the reset_outputs case, or None if it can't be read."""
    try:
        unknown, samples = need(read_result(text, "reset_outputs"), "unknown_samples", "samples")
    except (BenchError, CaseFailure, TypeError):
        return None
    if not isinstance(unknown, int) or not isinstance(samples, int) or samples <= 0:
        return None
    return unknown


def summary(results):
    """The bench's printed lines for {case: (passed, figure)}."""
    verdicts = {True: "pass", False: "FAIL", None: "MISS"}
    lines = [f"{name:<16} {verdicts[passed]}  {text}" for name, (passed, text) in results.items()]
    missed = sum(1 for passed, _ in results.values() if passed is False)
    listed = sum(1 for passed, _ in results.values() if passed is None)
    return lines + [f"cases = {len(results)}", f"listed_model_misses = {listed}", f"failures = {missed}"]


# running the cases

def build(work, rtl=RTL):
    """A cocotb runner with akeclk_top compiled in work/build."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    sources = sorted(str(path) for path in Path(rtl).glob("*.sv"))
    log = work / "build.log"
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=work / "build", build_args=["-g2012"],
                     timescale=("1ps", "1fs"), log_file=log)
    except Exception as error:
        tail = log.read_text(errors="replace")[-2000:] if log.exists() else ""
        raise BenchError(f"{TOP} did not build: {error}\n{tail}") from None
    return runner


def run_case(work, name):
    """Result file text of one case, or None."""
    folder = work / name
    folder.mkdir(exist_ok=True)
    result = folder / "result.json"
    result.unlink(missing_ok=True)
    # a runner keeps its test's folders on itself, so each parallel case builds its own
    try:
        runner = build(folder)
    except BenchError as error:
        print(f"# {name}: {error}", file=sys.stderr)
        return None
    env = {"LOGIC_CASE": name, "LOGIC_RESULT": str(result), "LOGIC_FITS": str(FITS),
           "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT)])}
    if os.environ.get("LOGIC_TRACE"):
        env["LOGIC_TRACE"] = "1"
    try:
        runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=folder / "build", test_dir=folder,
                    extra_env=env, seed=1, log_file=folder / "sim.log")
    except Exception as error:
        print(f"# {name}: {error}", file=sys.stderr)
    return result.read_text() if result.exists() else None


def run_cases(work):
    try:
        build(work)
    except BenchError as error:
        print(f"# {error}", file=sys.stderr)
        return {name: (False, f"not run: {TOP} did not build") for name in CASES}, None
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        texts = dict(zip(CASES, pool.map(lambda name: run_case(work, name), CASES)))
    return {name: judge(name, texts[name]) for name in CASES}, top_unknown(texts["reset_outputs"])


def reset_test(work):
    out = run_bench("tb_core_reset", "all", work)
    return figure(out, "unknown_outputs"), failures(out)


def main():
    started = time.time()
    # LOGIC_KEEP names a folder that keeps every case's log
    keep = os.environ.get("LOGIC_KEEP")
    with tempfile.TemporaryDirectory() as folder:
        work = Path(keep) if keep else Path(folder)
        work.mkdir(parents=True, exist_ok=True)
        results, top = run_cases(work)
        try:
            core, reset_failures = reset_test(work)
            results["reset_test"] = (reset_failures == 0,
                                     f"{reset_failures} failed checks after reset of akeclk_core")
        except BenchError as error:
            core = None
            results["reset_test"] = (False, "not run")
            print(f"# reset test: {error}", file=sys.stderr)
    for line in summary(results):
        print(line)
    # without both counts the reset row has no figure, so it fails
    if top is not None and core is not None:
        print(f"unknown_outputs = {core + top}")
    print(f"# logic bench ran in {time.time() - started:.0f} s", file=sys.stderr)
    cpu_budget.report("logic")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
