import importlib.util
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import figures as F
from model import loop as L
from model.blocks import DcoNoise

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("model_typed", CASES / "model_typed.py")
typed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(typed)

FR = 250e6


@pytest.fixture(scope="module")
def blocks():
    return typed.TypedBlocks()


@pytest.fixture(scope="module")
def settings():
    return L.Settings()


@pytest.fixture(scope="module")
def cold(blocks, settings):
    return L.cold_lock(blocks, settings, 20.625, seed=0)


# Cancellation (R9)

def test_cancellation_meets_the_row_with_the_right_lag(blocks, settings):
    # a quarter of the bench's starts keeps the test short; these blocks stand well clear of the margin
    result = F.cancellation(blocks, settings, seeds=range(32))
    assert set(result.gt_codes) == {16}
    assert len(result.headrooms_db) == 32
    assert result.db > 14
    assert result.headroom_db > F.FLOOR_MARGIN_DB
    assert result.band_hz == (112.5e6, 125e6)


# Four starts keep these short. Each reads far below the row.
LAG_SEEDS = range(4)


@pytest.mark.parametrize("lag", [1, 3, 0, 4])
def test_cancellation_lag_off_by_one_or_two_fails_the_row(blocks, settings, lag):
    wrong = replace(settings, cancel_lag=lag, estimator_lag=lag)
    assert F.cancellation(blocks, wrong, seeds=LAG_SEEDS).db < 12


@pytest.mark.parametrize("lag", [1, 3, 0, 4])
def test_cancellation_lag_error_fails_even_with_a_true_gt(blocks, settings, lag):
    assert F.cancellation(blocks, replace(settings, cancel_lag=lag), seeds=LAG_SEEDS).db < 12


def test_undithered_five_eighths_has_nothing_at_half_the_reference(blocks, settings):
    with pytest.raises(F.FigureError, match="above the floor"):
        F.cancellation(blocks, replace(settings, modulator_dither_bits=0))


def test_starts_move_the_dither_and_the_dco_phase(blocks, settings):
    _, first = F.cancellation_start(blocks, settings, F.CANCELLATION_WORD, 0)
    _, second = F.cancellation_start(blocks, settings, F.CANCELLATION_WORD, 1)
    assert first.modulator.lfsr.state != second.modulator.lfsr.state
    assert first.frac != second.frac


# Band level from phase records

BAND = (112.5e6, 125e6)
TONE_HZ = 118e6


def records(tone_power, floor_variance, count=4, refs=F.SPECTRUM_REFS):
    """A tone of the given power in the band over a white floor, one record a seed."""
    n = np.arange(refs)
    out = []
    for seed in range(count):
        rng = np.random.default_rng(seed)
        tone = math.sqrt(2 * tone_power) * np.sin(2 * np.pi * TONE_HZ / FR * n + seed)
        out.append(tone + math.sqrt(floor_variance) * rng.standard_normal(refs))
    return out


def test_tone_over_a_floor_gives_its_headroom():
    # a white floor puts a tenth of its variance into the band, f_ref/20 of the f_ref/2 it spreads over
    floor = F.mean_band_power(records(0.0, 1e-6), FR, BAND)
    assert floor == pytest.approx(1e-7, rel=0.08)
    off = F.mean_band_power(records(1e-5, 1e-6), FR, BAND)
    assert off == pytest.approx(1e-5 + 1e-7, rel=0.03)
    result = F.Cancellation((16,), BAND, off, off, floor)
    assert result.headroom_db == pytest.approx(10 * math.log10(101), abs=0.35)


def test_a_level_twice_as_large_shows():
    single = F.mean_band_power(records(1e-5, 1e-10), FR, BAND)
    double = F.mean_band_power(records(2e-5, 1e-10), FR, BAND)
    assert 10 * math.log10(double / single) == pytest.approx(3.01, abs=0.05)
    # one of two records twice as large raises the mean by half
    mixed = F.mean_band_power(records(1e-5, 1e-10, count=1) + [np.sqrt(2) * records(1e-5, 1e-10, count=1)[0]],
                              FR, BAND)
    assert mixed / single == pytest.approx(1.5, rel=0.01)


def test_a_missing_or_short_record_fails():
    with pytest.raises(F.FigureError, match="no phase record"):
        F.mean_band_power([], FR, BAND)
    with pytest.raises(F.FigureError, match="too short"):
        F.mean_band_power([None], FR, BAND)
    with pytest.raises(F.FigureError, match="too short"):
        F.mean_band_power(records(1e-5, 1e-6, count=1, refs=F.MIN_RECORD - 1), FR, BAND)
    broken = records(1e-5, 1e-6, count=1)[0]
    broken[100] = np.nan
    with pytest.raises(F.FigureError, match="NaN"):
        F.mean_band_power([broken], FR, BAND)


# Relock and cold lock

def case(refs, seed):
    return F.RelockCase(20.625, 62, 200e-12, 0.002, seed, refs)


def test_worst_relock_picks_the_slowest_in_either_order():
    assert F.worst_relock([case(30, 0), case(55, 1)]).seed == 1
    assert F.worst_relock([case(55, 1), case(30, 0)]).seed == 1
    assert F.worst_relock([case(55, 1), case(None, 2), case(30, 0)]).seed == 2
    assert case(50, 0).nanoseconds(FR) == pytest.approx(200.0)
    with pytest.raises(F.FigureError):
        F.worst_relock([])


def test_relock_cases_cover_words_signs_and_held_bands(blocks, settings):
    cases = F.relock_cases(blocks, settings, words=(20.625,), seeds=range(2))
    errors = {c.phase_error_s for c in cases}
    assert {200e-12, -200e-12} <= errors
    # and the worst remainder the base can leave, just inside half a period at 5.15625 GHz, in both signs
    remainders = errors - {200e-12, -200e-12}
    assert remainders
    assert all(abs(abs(e) * 5.15625e9 / 0.49 - 1) < 0.01 for e in remainders)
    assert any(e > 0 for e in remainders) and any(e < 0 for e in remainders)
    assert {c.drift for c in cases} == {0.002, -0.002}
    worst = F.worst_relock(cases)
    assert worst.references is not None and worst.nanoseconds(FR) < 300


def test_held_states_include_a_neighbour_near_half_a_step(blocks, settings):
    ratio = blocks.coarse_ratio
    centre = 1 / blocks.period(62, 32)
    halfway = centre * math.sqrt(1 / ratio) / FR
    states = F.held_states(blocks, settings, round(halfway, 5), settle_refs=16)
    assert len({s.coarse for s in states}) == 2


def test_search_visits_above_the_target(blocks, settings):
    colds = F.cold_locks(blocks, settings, words=(20.625,), seeds=range(1))
    # 5.15625 GHz lies below code 64's band, so the second trial, code 32, is the fastest visited
    assert 1 / blocks.period(64, 32) < 5.15625e9
    assert F.search_max_hz(colds) == pytest.approx(1 / blocks.period(32, 32), rel=1e-3)


# Bandwidth and jitter

def test_bandwidth_after_calibration(blocks, settings, cold):
    assert F.bandwidth(blocks, settings, cold) == pytest.approx(8e6, rel=0.1)


def test_bandwidth_follows_a_miscalibrated_gain(blocks, settings, cold):
    doubled = replace(cold, gains=replace(cold.gains, fine_gain=2 * cold.gains.fine_gain))
    assert F.bandwidth(blocks, settings, doubled) > 1.6 * F.bandwidth(blocks, settings, cold)


def test_tdc_jitter_term_scales_with_the_step(settings, cold):
    fine = typed.TypedBlocks(tdc_step=3e-12)
    coarse = typed.TypedBlocks(tdc_step=12e-12)
    small = F.jitter_terms(fine, settings, cold)["tdc"]
    large = F.jitter_terms(coarse, settings, cold)["tdc"]
    assert 2.5 < large / small < 4.2


def test_jitter_needs_dco_noise_for_a_total(blocks, settings, cold):
    without = F.jitter_terms(blocks, settings, cold)
    assert "dco" not in without
    noisy = F.jitter_terms(blocks, settings, cold, DcoNoise(-100.0, 1e6))
    quiet = F.jitter_terms(blocks, settings, cold, DcoNoise(-120.0, 1e6))
    assert noisy["dco"] == pytest.approx(10 * quiet["dco"], rel=1e-6)
    assert F.total_jitter(noisy) > F.total_jitter(without)


def test_dithered_modulator_leaves_more_residue(blocks, settings, cold):
    plain = F.jitter_terms(blocks, replace(settings, modulator_dither_bits=0), cold)["residue"]
    dithered = F.jitter_terms(blocks, settings, cold)["residue"]
    assert dithered > plain


def test_integer_word_runs_undithered_as_the_logic_does(blocks, settings):
    assert L.active_dither_bits(L.Word.of(26.0).fraction, settings.modulator_dither_bits) == 0
    assert L.active_dither_bits(L.Word.of(25 + 2 ** -20).fraction, 20) == 0
    assert L.active_dither_bits(L.Word.of(25 + 2 ** -4).fraction, 20) == 20
    assert L.active_dither_bits(L.Word.of(25 + 1 - 2 ** -4).fraction, 20) == 20
    assert L.active_dither_bits(L.Word.of(25 + 1 - 2 ** -4 + 2 ** -24).fraction, 20) == 0


def test_dco_noise_walk_matches_its_spectrum():
    noise = DcoNoise(-100.0)
    # white FM: L(f) = h/f^2 gives a phase walk of variance 4 pi^2 f^2 L(f) T rad^2
    variance = 4 * math.pi ** 2 * 1e12 * 1e-10 * 4e-9
    assert noise.increment_std(4e-9) == pytest.approx(math.sqrt(variance) / (2 * math.pi), rel=1e-9)


# Bench

def test_bench_fails_without_its_blocks(tmp_path):
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "relock_ns" not in result.stdout


def test_bench_figures_from_typed_blocks(blocks, capsys):
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    model_bench.model_figures(blocks)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("relock_ns", "cold_lock_us", "cancellation_db", "bandwidth_mhz", "jitter_tdc_ps"):
        assert math.isfinite(float(printed[name]))
    assert "jitter_ps" not in printed
    assert float(printed["relock_ns"]) < 300
    assert 6 < float(printed["bandwidth_mhz"]) < 10


def test_bench_bounds_a_cold_lock_that_never_comes(settings, capsys):
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    flat = typed.TypedBlocks(fine_span_steps=0.0)
    assert model_bench.model_figures(flat) == 0
    out = capsys.readouterr()
    printed = dict(line.split(" = ") for line in out.out.splitlines())
    # the start's whole length, past the 10 us limit, and no row that needs a locked loop
    assert float(printed["cold_lock_us"]) == pytest.approx(1e6 * L.COLD_LIMIT_REFS / FR)
    assert float(printed["cold_lock_us"]) > 10
    assert set(printed) == {"tdc_step_ps", "cold_lock_us"}
    assert "calibration failed" in out.err and "the fine bank does not tune" in out.err


def test_phase_noise_csv_in_dbc(tmp_path):
    f = np.array([1e5, 1e6])
    psd = np.array([2e-12, 2e-14]) / (2 * math.pi) ** 2
    path = tmp_path / "pn.csv"
    F.write_phase_noise(path, f, {"tdc": psd})
    lines = path.read_text().splitlines()
    assert lines[0] == "offset_hz,tdc_dbc_hz"
    assert float(lines[1].split(",")[1]) == pytest.approx(-120.0, abs=1e-3)
    assert float(lines[2].split(",")[1]) == pytest.approx(-140.0, abs=1e-3)
