"""The logic bench's reading and judging of its cases."""

import functools
import json
import tomllib

import pytest

import logic_bench
import logic_cases
from logic_bench import judge, summary

COLD = {"lock_refs": 700, "held": True, "cal_failed": 0, "lock_lost": 0, "refused": 0, "coarse": 38,
        "expected_coarse": 38, "fine_gain": 537, "model_fine_gain": 537, "gt_code": 16, "model_gt_code": 16,
        "model_lock_refs": 710}


def record(name, figures):
    return json.dumps({"case": name, "figures": figures})


def fit_t0(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["tdc"]["t0_fit_s"]


def test_cold_start_known_answer():
    passed, text = judge("cold_20.625", record("cold_20.625", COLD))
    assert passed, text
    assert text == "lock 2.80 us (reference 700, model 710, -1.4%), coarse 38, fine gain 537, g_T 16"


@pytest.mark.parametrize("change", [
    {"lock_refs": None}, {"lock_refs": 2501}, {"held": False}, {"cal_failed": 1}, {"refused": 1},
    {"coarse": 40}, {"coarse": 36}, {"fine_gain": 480}, {"fine_gain": 600}, {"gt_code": 12}, {"gt_code": 20},
    {"gt_code": 0}, {"model_lock_refs": 666}, {"model_lock_refs": 737}, {"model_lock_refs": None},
])
def test_cold_start_misses(change):
    passed, _ = judge("cold_18.3", record("cold_18.3", {**COLD, **change}))
    assert not passed


def test_a_listed_model_miss_is_counted_apart_from_the_failures(monkeypatch):
    monkeypatch.setattr(logic_bench, "LISTED_MODEL_MISSES", {"cold_25.7": "some-row"})
    far = record("cold_25.7", {**COLD, "model_lock_refs": 760})
    passed, text = judge("cold_25.7", far)
    assert passed is None and text.endswith("listed in signoff/pending as some-row")
    assert judge("cold_18.3", record("cold_18.3", {**COLD, "model_lock_refs": 760}))[0] is False

    # the listed case's own checks still fail it
    assert judge("cold_25.7", record("cold_25.7", {**COLD, "model_lock_refs": 760, "held": False}))[0] is False
    lines = summary({"cold_25.7": (passed, text), "cold_18.3": (True, "lock")})
    assert lines[0].startswith("cold_25.7        MISS")
    assert lines[-2:] == ["listed_model_misses = 1", "failures = 0"]


def test_tolerances_pass_at_their_edges():
    for change in ({"coarse": 37}, {"coarse": 39}, {"fine_gain": 590}, {"fine_gain": 484}, {"gt_code": 13},
                   {"gt_code": 19}, {"model_lock_refs": 667}, {"model_lock_refs": 736}):
        assert judge("cold_25.7", record("cold_25.7", {**COLD, **change}))[0], change


def test_standby_relock_limit():
    figures = {**COLD, "stopped": True, "codes_held": True, "relock_refs": 75, "relock_held": True}
    passed, text = judge("standby_wake", record("standby_wake", figures))
    assert passed and text.startswith("relock 300 ns")
    assert not judge("standby_wake", record("standby_wake", {**figures, "relock_refs": 76}))[0]
    assert not judge("standby_wake", record("standby_wake", {**figures, "codes_held": False}))[0]
    assert not judge("standby_wake", record("standby_wake", {**figures, "stopped": False}))[0]


def test_reset_must_land_in_the_search():
    figures = {**COLD, "busy_before_reset": 1, "reset_clean": True}
    assert judge("reset_in_search", record("reset_in_search", figures))[0]
    assert not judge("reset_in_search", record("reset_in_search", {**figures, "busy_before_reset": 0}))[0]
    assert not judge("reset_in_search", record("reset_in_search", {**figures, "reset_clean": False}))[0]


def test_random_phase_takes_the_worst_close():
    figures = {"first_lock_refs": 500, "model_first_lock_refs": 510, "closes": [30, 150, 41]}
    passed, text = judge("random_phase", record("random_phase", figures))
    assert passed and "after 150 references" in text
    assert not judge("random_phase", record("random_phase", {**figures, "closes": [151, 30]}))[0]
    assert not judge("random_phase", record("random_phase", {**figures, "closes": [30, None]}))[0]
    assert not judge("random_phase", record("random_phase", {**figures, "closes": []}))[0]
    assert not judge("random_phase", record("random_phase", {**figures, "model_first_lock_refs": 400}))[0]


OUT = {"done_refs": 180, "cal_failed": 1, "locked": 0, "locked_later": 0, "dco_en": 1, "coarse": 0,
       "best_coarse": 0, "codes_still": True}


def test_out_of_range_must_end_flagged_and_safe():
    passed, text = judge("out_of_range", record("out_of_range", OUT))
    assert passed and text == "flagged after 180 references at coarse 0"
    for change in ({"done_refs": None}, {"cal_failed": 0}, {"locked_later": 1}, {"dco_en": 0}, {"coarse": 1},
                   {"codes_still": False}):
        assert not judge("out_of_range", record("out_of_range", {**OUT, **change}))[0], change


@pytest.mark.parametrize("text", [
    None, "", "not json", "[]", json.dumps({"case": "cold_18.3", "figures": COLD}),
    json.dumps({"case": "cold_20.625"}), record("cold_20.625", {k: v for k, v in COLD.items() if k != "coarse"}),
    record("cold_20.625", {**COLD, "lock_refs": "seven"}),
    json.dumps({"case": "cold_20.625", "error": "coarse is x at reference 12"}),
])
def test_missing_or_garbled_result_fails(text):
    passed, _ = judge("cold_20.625", text)
    assert not passed


def test_summary_counts_every_miss():
    lines = summary({"a": (True, "fine"), "b": (False, "late"), "c": (False, "no result")})
    assert lines[-3:] == ["cases = 3", "listed_model_misses = 0", "failures = 2"]
    assert lines[1].split()[:2] == ["b", "FAIL"]
    assert all(" = " not in line for line in lines[:-3])


def test_every_case_has_a_rule():
    assert set(logic_bench.CASES) == set(logic_bench.RULES)
    import logic_cases
    assert set(logic_bench.CASES) == set(logic_cases.CASES)


def test_decode_words_match_the_loop_bench_fold():
    from logic_cases import decode_words
    # the tt fits' step and signed offset: the loop bench wrote 528, 38 and 0 for 20.625
    assert decode_words(20.625, 5.877549757482731e-12, -1.1379262619451124e-11) == (528, 38, 0)
    period, lag, offset = decode_words(18.3, 5.877549757482731e-12, -1.1379262619451124e-11)
    assert period == round(16 * 4e-9 / 18.3 / 5.877549757482731e-12)
    assert -32 <= offset <= 31


def test_decode_words_put_the_sampler_near_tap_0_at_every_word():
    # t0 signed, so no word needs a fold: the sampler decides 10 ps after tap 0, within a tap of it
    from logic_cases import decode_words
    for n in (18.05, 20.625, 25.7, 26.0):
        assert decode_words(n, 5.877549757482731e-12, -1.1379262619451124e-11)[1:] == (38, 0)
    # a t0 reduced into a 5.15625 GHz period puts it 7 taps late at 6.5 GHz
    assert decode_words(26.0, 5.877549757482731e-12, 1.825601313199428e-10)[2] == 7


def test_a_top_that_does_not_build_fails_every_case(tmp_path, monkeypatch):
    def broken(work):
        raise logic_bench.BenchError("iverilog failed")
    monkeypatch.setattr(logic_bench, "build", broken)
    results, top = logic_bench.run_cases(tmp_path)
    assert top is None
    assert set(results) == set(logic_bench.CASES)
    assert not any(passed for passed, _ in results.values())
    assert summary(results)[-1] == f"failures = {len(logic_bench.CASES)}"


def test_like_pair_period_within_one_percent():
    figures = {**COLD, "period_error_at_16": -0.004, "period_error_worst": 0.009}
    passed, text = judge("r3_ff_18.3", record("r3_ff_18.3", figures))
    assert passed and text.startswith("period within 0.90%")
    assert not judge("r3_ff_18.3", record("r3_ff_18.3", {**figures, "period_error_at_16": -0.011}))[0]
    assert not judge("r3_ff_18.3", record("r3_ff_18.3", {**figures, "period_error_worst": 0.0101}))[0]
    assert not judge("r3_ff_18.3", record("r3_ff_18.3", {**figures, "lock_refs": None}))[0]


def test_frozen_tt_fits_give_the_loop_bench_figures():
    # the tt loop bench run that the file was made from printed a 5.878 ps step and presets 38 and 36
    from logic_cases import load_fits
    model, step, offset, corner = load_fits(logic_bench.FITS)
    assert corner == "tt"
    assert step * 1e12 == pytest.approx(5.878, abs=0.001)
    assert model.codes_for(20.625 * 250e6) == (38, 36)
    # the TDC fit's t0 signed, a little below zero on transistors, and the bench's sampler at -3 taps as the
    # offset finder placed it on transistors at tt
    assert -20e-12 < fit_t0(logic_bench.FITS) < 0
    assert round((offset + logic_cases.SAMPLER_SKEW_S) / step) == -3


def test_reset_outputs_count():
    good = record("reset_outputs", {"unknown_samples": 0, "samples": 2008})
    passed, text = judge("reset_outputs", good)
    assert passed and text == "no unknown output in 2008 samples"
    assert logic_bench.top_unknown(good) == 0
    bad = record("reset_outputs", {"unknown_samples": 3, "samples": 2008})
    assert not judge("reset_outputs", bad)[0]
    assert logic_bench.top_unknown(bad) == 3
    empty = record("reset_outputs", {"unknown_samples": 0, "samples": 0})
    assert not judge("reset_outputs", empty)[0]
    assert logic_bench.top_unknown(empty) is None
    for text in (None, "garbled", record("reset_outputs", {"samples": 10}),
                 record("reset_outputs", {"unknown_samples": "0", "samples": 10})):
        assert logic_bench.top_unknown(text) is None


def test_frozen_ss_fits_give_the_loop_bench_figures():
    # the ss loop bench run printed a 8.581 ps step; its fit puts band 2 at 6594.8, 6487.6 and 6383.4 MHz
    # at fine 16, 32 and 48, and the bench's sampler at -2 taps as the offset finder placed it at ss
    from logic_cases import load_fits
    model, step, offset, corner = load_fits(logic_bench.FITS.parent / "logic_fits_ss.toml")
    assert corner == "ss"
    assert step * 1e12 == pytest.approx(8.581, abs=0.001)
    for fine, mhz in ((16, 6594.8), (32, 6487.6), (48, 6383.4)):
        assert 1e-6 / model.period(2, fine) == pytest.approx(mhz, abs=0.1)
    assert round((offset + logic_cases.SAMPLER_SKEW_S) / step) == -2


@pytest.mark.parametrize("name", ["logic_fits_tt.toml", "logic_fits_ff.toml", "logic_fits_ss.toml"])
def test_frozen_fits_keep_t0_signed(name):
    from logic_cases import load_fits
    _, step, _, _ = load_fits(logic_bench.FITS.parent / name)
    assert -3 * step < fit_t0(logic_bench.FITS.parent / name) < 0


def gain_reading_distances(name, codes_of):
    """Largest distance of a gain reading from the target (periods a reference) at each word from 18 to 26 in
    steps of 0.01, on a frozen file's fits, with the band that an ideal search keeps."""
    from logic_cases import load_fits
    from model import loop as L
    model = load_fits(logic_bench.FITS.parent / name)[0]
    ratio = functools.lru_cache(maxsize=None)(lambda coarse, fine: 1 / model.period(coarse, fine) / 250e6)
    distances = []
    for word in [18 + k / 100 for k in range(801)]:
        code = 0
        for bit in (64, 32, 16, 8, 4, 2, 1):
            if ratio(code | bit, 32) > word:
                code |= bit
        band = min({code, min(code + 1, 127)}, key=lambda c: abs(ratio(c, 32) - word))
        mid = L.Reading(ratio(band, 32), True, False, False, round(8192 * (word - ratio(band, 32))))
        distances.append(max(abs(ratio(band, fine) - word) for fine in codes_of(mid)))
    return distances


@pytest.mark.parametrize("name", ["logic_fits_tt.toml", "logic_fits_ss.toml", "logic_fits_ff.toml"])
def test_gain_readings_lie_within_0_3_period_a_reference_at_every_word(name):
    from model import loop as L
    assert max(gain_reading_distances(name, L.gain_codes)) < 0.3


def test_readings_at_fine_16_and_48_leave_the_window_at_ss():
    # the old codes put one reading beyond the 0.6 limit at 61 of the 801 words on the ss fits
    distances = gain_reading_distances("logic_fits_ss.toml", lambda mid: (16, 48))
    assert sum(d > 0.6 for d in distances) == 61
