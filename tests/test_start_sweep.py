"""The start sweep's words and its verdict on one start's figures."""

import start_sweep
from start_sweep import line, verdict, words

LOCKED = {"lock_refs": 780, "held": True, "cal_failed": 0, "lock_lost": 0, "refused": 0, "coarse": 4,
          "expected_coarse": 4, "fine_gain": 323, "model_fine_gain": 326, "gt_code": 16, "model_gt_code": 16,
          "model_lock_refs": 782, "state": 6, "failure_cause": 0}


def test_words_cover_the_range_in_steps_of_a_twentieth():
    swept = words()
    assert len(swept) == 161
    assert swept[0] == 18.0 and swept[-1] == 26.0
    assert swept[100] == 23.0


def test_a_held_lock_that_agrees_with_the_model_is_no_miss():
    assert verdict(LOCKED) == (True, True, [])
    assert line("ss", 25.0, 1, LOCKED).startswith("ss  25.0000     1  ok")


def test_a_failed_start_is_a_miss_and_so_is_a_model_that_locks_beside_it():
    failed = {**LOCKED, "lock_refs": None, "held": None, "cal_failed": 1, "state": 10, "failure_cause": 4}
    logic, model, misses = verdict(failed)
    assert (logic, model) == (False, True)
    assert any("failure cause 4" in miss for miss in misses)
    assert any("the model locks where the logic does not" in miss for miss in misses)


def test_a_model_that_fails_where_the_logic_locks_is_a_miss():
    assert any("the model does not lock" in miss for miss in verdict({**LOCKED, "model_lock_refs": None})[2])
    flagged = {**LOCKED, "model_lock_refs": None, "model_fine_gain": None, "model_flag": "calibration failed: x"}
    assert any("the model's start ended flagged" in miss for miss in verdict(flagged)[2])


def test_a_lock_far_from_the_model_is_counted_but_no_miss():
    assert verdict({**LOCKED, "lock_refs": 700, "model_lock_refs": 800}) == (True, True, [])
    assert " late" in line("ss", 25.0, 1, {**LOCKED, "lock_refs": 700, "model_lock_refs": 800})


def test_flags_and_g_t_are_judged_as_in_the_bench():
    assert verdict({**LOCKED, "lock_lost": 1})[2]
    assert verdict({**LOCKED, "gt_code": 12})[2]


def test_codes_off_the_model_are_misses_in_either_direction():
    assert verdict({**LOCKED, "coarse": 6})[2]
    assert verdict({**LOCKED, "coarse": 2})[2]
    assert not verdict({**LOCKED, "coarse": 5})[2]
    assert verdict({**LOCKED, "fine_gain": 362})[2]
    assert verdict({**LOCKED, "fine_gain": 290})[2]
    assert not verdict({**LOCKED, "fine_gain": 350})[2]


def test_a_lock_later_than_the_limit_or_not_held_is_a_miss():
    assert verdict({**LOCKED, "lock_refs": 2501, "model_lock_refs": 2500})[2]
    assert verdict({**LOCKED, "held": False})[2]


def test_missing_or_broken_results_are_misses():
    assert verdict({"error": "no result"}) == (False, None, ["no result"])
    assert verdict({})[2]
    assert "ERROR" in line("tt", 18.0, 1, {"error": "no result"})


def test_a_start_that_does_not_run_is_counted(tmp_path, monkeypatch):
    def broken(folder, rtl):
        raise start_sweep.BenchError("iverilog failed")

    monkeypatch.setattr(start_sweep, "build", broken)
    assert start_sweep.main(["--corners", "tt", "--first", "20", "--last", "20.05", "--jobs", "1",
                             "--out", str(tmp_path)]) == 1
