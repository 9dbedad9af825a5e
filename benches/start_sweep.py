#!/usr/bin/env python3
"""Cold starts of akeclk_top through the logic bench over a dense sweep of words at each corner's fits."""

import argparse
import concurrent.futures
import json
import os
import sys
import time
from pathlib import Path

from logic_bench import MODEL_LOCK_TOLERANCE, TOP, CaseFailure, ModelMismatch, build, judge_cold
from logic_cases import SWEEP_CASE
from rtl_run import ROOT, RTL, BenchError

FITS = {corner: ROOT / "tests" / "cases" / f"logic_fits_{corner}.toml" for corner in ("tt", "ss", "ff")}
FIRST_WORD, LAST_WORD, WORD_STEP = 18.0, 26.0, 0.05
# seeds move the DCO's start and the sampler's late resolutions; each word takes the next
FIRST_SEED = 1000


def words(first=FIRST_WORD, last=LAST_WORD, step=WORD_STEP):
    count = int(round((last - first) / step)) + 1
    return [round(first + k * step, 6) for k in range(count)]


def run_start(work, runner_rtl, corner, word, seed):
    """Figures of one cold start, or {'error': ...}."""
    folder = work / f"{corner}_{word:.4f}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "result.json"
    result.unlink(missing_ok=True)
    try:
        runner = build(folder, runner_rtl)
    except BenchError as error:
        return {"error": str(error)}
    env = {"LOGIC_CASE": SWEEP_CASE, "LOGIC_RESULT": str(result), "LOGIC_FITS": str(FITS[corner]),
           "LOGIC_WORD": repr(word), "LOGIC_SEED": str(seed),
           "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT)])}
    try:
        runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=folder / "build", test_dir=folder,
                    extra_env=env, seed=1, log_file=folder / "sim.log")
    except Exception as error:
        return {"error": f"simulation stopped: {error}"}
    if not result.exists():
        return {"error": "no result"}
    try:
        record = json.loads(result.read_text())
    except json.JSONDecodeError:
        return {"error": "result is not JSON"}
    if "error" in record:
        return {"error": record["error"]}
    return record["figures"]


def verdict(figures):
    """(logic locked, model locked, list of misses) of one start's figures.

    A start is judged as the bench's cold cases are, except that a lock more than the tolerance from the
    model's is counted apart and not judged; a model that does not lock beside a locked logic is a miss.
    """
    if "error" in figures:
        return False, None, [figures["error"]]
    lock, model = figures.get("lock_refs"), figures.get("model_lock_refs")
    misses = []
    try:
        judge_cold(figures)
    except ModelMismatch as mismatch:
        if model is None:
            misses.append(str(mismatch))
    except CaseFailure as failure:
        misses.append(f"{failure} (state {figures.get('state')}, failure cause {figures.get('failure_cause')})")
    except (BenchError, TypeError, KeyError, ZeroDivisionError) as error:
        misses.append(f"unreadable figures: {error}")
    if lock is None and model is not None:
        misses.append("the model locks where the logic does not")
    return lock is not None, model is not None, misses


def line(corner, word, seed, figures):
    logic, model, misses = verdict(figures)
    if "error" in figures:
        return f"{corner} {word:8.4f} {seed:5d}  ERROR  {figures['error']}"
    lock, model_lock = figures.get("lock_refs"), figures.get("model_lock_refs")
    apart = f"{lock / model_lock - 1:+.1%}" if lock and model_lock else "-"
    late = " late" if lock and model_lock and abs(lock / model_lock - 1) > MODEL_LOCK_TOLERANCE else ""
    return (f"{corner} {word:8.4f} {seed:5d}  {'ok   ' if not misses else 'MISS '} lock {lock} model {model_lock} "
            f"({apart}{late}) coarse {figures.get('coarse')}/{figures.get('expected_coarse')} fine gain "
            f"{figures.get('fine_gain')}/{figures.get('model_fine_gain')} cause {figures.get('failure_cause')}"
            + (f"  {'; '.join(misses)}" if misses else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--first", type=float, default=FIRST_WORD)
    parser.add_argument("--last", type=float, default=LAST_WORD)
    parser.add_argument("--step", type=float, default=WORD_STEP)
    parser.add_argument("--seeds", type=int, default=1, help="seeds a word")
    parser.add_argument("--first-seed", type=int, default=FIRST_SEED)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--rtl", default=str(RTL), help="the logic to start (default: rtl/)")
    parser.add_argument("--out", default=str(ROOT / "build" / "start_sweep"))
    args = parser.parse_args(argv)

    started = time.time()
    work = Path(args.out)
    work.mkdir(parents=True, exist_ok=True)
    corners = args.corners.split(",")
    starts = [(corner, word, args.first_seed + k * args.seeds + s)
              for corner in corners for k, word in enumerate(words(args.first, args.last, args.step))
              for s in range(args.seeds)]
    print(f"# {len(starts)} cold starts of {TOP} from {args.rtl}, {args.jobs} at a time", flush=True)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = {start: pool.submit(run_start, work, Path(args.rtl), *start) for start in starts}
        results = {}
        for start in starts:
            results[start] = jobs[start].result()
            print(line(*start, results[start]), flush=True)

    missed = 0
    for corner in corners:
        mine = {k: v for k, v in results.items() if k[0] == corner}
        verdicts = [verdict(v) for v in mine.values()]
        failed = sum(1 for logic, _, _ in verdicts if not logic)
        disagree = sum(1 for logic, model, _ in verdicts if logic != model)
        misses = sum(1 for _, _, m in verdicts if m)
        apart = [abs(v["lock_refs"] / v["model_lock_refs"] - 1) for v in mine.values()
                 if v.get("lock_refs") and v.get("model_lock_refs")]
        off = sum(1 for a in apart if a > MODEL_LOCK_TOLERANCE)
        print(f"{corner}: starts = {len(mine)}, logic_unlocked = {failed}, model_disagrees = {disagree}, "
              f"misses = {misses}, lock_off_model_over_5pct = {off}, worst_lock_off_model_pct = "
              f"{100 * max(apart, default=float('nan')):.1f}")
        missed += misses
    print(f"starts = {len(starts)}")
    print(f"misses = {missed}")
    print(f"# sweep ran in {time.time() - started:.0f} s", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
