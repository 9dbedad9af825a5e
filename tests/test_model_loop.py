import copy
import importlib.util
import math
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.signal import lfilter

from model import loop as L
from model.blocks import Blocks
from test_model_edges import FIT_HZ, T0, STEP as TDC_STEP, fitted_t0

CASES = Path(__file__).parent / "cases"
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


# Gains

def test_gain_is_mantissa_over_eight_and_shift():
    assert L.Gain(0, 3).value == 0.125
    assert L.Gain(1, 3).value == pytest.approx(9 / 64)
    assert L.Gain.nearest(0.139) == L.Gain(1, 3)
    assert L.Gain.nearest(0.25) == L.Gain(0, 2)
    assert L.Gain.nearest(0.0044) == L.Gain(1, 8)
    assert L.Gain(3, 15).value == 0.0
    assert L.Gain.off().value == 0.0


def test_gain_out_of_range_fails():
    with pytest.raises(L.LoopError):
        L.Gain.nearest(0.0)
    with pytest.raises(L.LoopError):
        L.Gain.nearest(4.0)
    with pytest.raises(L.LoopError):
        L.Gain(8, 0)
    with pytest.raises(L.LoopError):
        L.Gain(0, 16)


def test_fine_gain_word_sets_codes_per_step(settings):
    gains = settings.gains_for(0.01)
    assert gains.fine_gain == 800
    assert gains.codes_per_step(L.Gain(0, 3)) == pytest.approx(0.125 * 100 / 64)


def test_gains_are_rounded_as_the_logic_forms_them():
    gains = L.GainSet(L.Gains(L.Gain(7, 4), L.Gain(7, 9)), L.Gains(L.Gain(7, 3), L.Gain(7, 6)), fine_gain=536)
    # Kp keeps 9 fractional bits, Ki 16
    assert gains.proportional_codes(L.Gain(7, 4)) == 4020 / 512
    assert gains.integral_codes(L.Gain(7, 9)) == (15 * 536 * 1024 >> 9) / 65536
    assert gains.proportional_codes(L.Gain(7, 4)) == pytest.approx(15 / 128 * 536 / 8, rel=1e-3)
    assert gains.integral_codes(L.Gain.off()) == 0.0
    # a product beyond the Q7.9 register saturates
    big = L.GainSet(L.Gains(L.Gain(7, 0), L.Gain(7, 0)), L.Gains(L.Gain(7, 0), L.Gain(7, 0)), fine_gain=4095)
    assert big.proportional_codes(L.Gain(7, 0)) == 0xFFFF / 512
    assert big.integral_codes(L.Gain(7, 0)) == 0xFFFFF / 65536


# Transfer functions (R4)

@pytest.mark.parametrize("latency", [0.5, 1.0])
def test_crossover_gains_give_too_wide_a_loop(latency):
    # Kp for a crossover at w*T = 0.20 with Ki = Kp/16 is a loop wider than 10 MHz.
    crossover = 0.20 * FR / (2 * math.pi)

    def gain_at_crossover(kp):
        return abs(L.open_loop(crossover, kp, kp / 16, latency, FR)) - 1

    from scipy.optimize import brentq
    kp = brentq(gain_at_crossover, 0.01, 1.0)
    assert 0.15 < kp < 0.25
    assert L.bandwidth_hz(kp, kp / 16, latency, FR) > 10e6


def test_tracking_gains_give_eight_megahertz_at_the_logic_latency(settings):
    assert settings.code_latency == 1.5
    kp = settings.tracking_kp()
    assert L.bandwidth_hz(kp, kp / 32, settings.code_latency, FR) == pytest.approx(8e6, rel=0.01)
    assert 0.115 < kp < 0.122
    assert L.peaking_db(kp, kp / 32, settings.code_latency, FR) < 2.0
    assert L.phase_margin_deg(kp, kp / 32, settings.code_latency, FR) > 55
    gains = settings.gains_for(0.01)
    assert gains.tracking == L.Gains(L.Gain(7, 4), L.Gain(7, 9))
    assert gains.acquisition == L.Gains(L.Gain(7, 3), L.Gain(7, 6))


def test_a_reference_less_latency_narrows_the_loop():
    # the gains for 8 MHz at 1.5 references give about 6.8 MHz if the codes came a reference earlier
    kp = L.kp_for_bandwidth(8e6, 5, 1.5, FR)
    assert 6.5e6 < L.bandwidth_hz(kp, kp / 32, 0.5, FR) < 7.1e6
    assert L.kp_for_bandwidth(8e6, 5, 0.5, FR) > 1.1 * kp


def test_bandwidth_grows_with_kp():
    low = L.bandwidth_hz(0.1, 0.1 / 32, 0.5, FR)
    high = L.bandwidth_hz(0.2, 0.2 / 32, 0.5, FR)
    assert 1.7 < high / low < 2.3


# MASH 1-1

def test_mash_mean_range_and_error_sum():
    fraction = L.Word.of(20.625).fraction
    y, p = L.mash_sequence(fraction, 1600)
    assert set(np.unique(y)) <= {-1, 0, 1, 2}
    assert y[:1600].mean() == pytest.approx(0.625, abs=1e-3)
    assert np.allclose(np.diff(p), y[1:] - 0.625)
    assert np.max(np.abs(p)) < 2


def test_mash_dither_keeps_the_mean_and_breaks_the_pattern():
    fraction = L.Word.of(20.625).fraction
    plain, _ = L.mash_sequence(fraction, 4096)
    dithered, p = L.mash_sequence(fraction, 4096, dither_bits=L.DITHER_BITS)
    assert np.array_equal(plain[16:32], plain[32:48])
    assert not np.array_equal(dithered[2016:2032], dithered[2032:2048])
    assert np.sum(dithered) == pytest.approx(0.625 * 4096, abs=2)
    assert np.max(np.abs(p)) < 2


MASH_BENCH = """
`timescale 1ps/1ps
module tb_mash_words;
    logic ref_clk = 1'b1, rst_n = 1'b1;
    logic signed [2:0] y;
    logic [3:0] p, p_prev, p_prev2;
    mash #(.DITHER_BITS(@BITS@)) dut (.ref_clk, .rst_n, .clear(1'b0), .run(1'b1), .n_int(5'd20), .frac(@FRAC@),
                                    .dither_en(@DITHER@), .y, .p, .p_prev, .p_prev2);
    initial begin
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        repeat (@COUNT@) begin
            #10 ref_clk = 1'b0;
            #10 ref_clk = 1'b1;
            $display("y %0d", y);
        end
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("dither_bits", [0, L.DITHER_BITS])
def test_mash_words_equal_the_logic(tmp_path, dither_bits):
    fraction = L.Word.of(20.625).fraction
    count = 600
    bench = MASH_BENCH.replace("@BITS@", str(max(dither_bits, 1))).replace("@FRAC@", f"24'd{fraction}")
    bench = bench.replace("@DITHER@", "1'b1" if dither_bits else "1'b0").replace("@COUNT@", str(count))
    (tmp_path / "tb.sv").write_text(bench)
    rtl = Path(__file__).resolve().parent.parent / "rtl" / "mash.sv"
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), "-s", "tb_mash_words", str(tmp_path / "tb.sv"),
                    str(rtl)], check=True, capture_output=True)
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], check=True, capture_output=True, text=True)
    logic = [int(line.split()[1]) for line in ran.stdout.splitlines() if line.startswith("y ")]
    model, _ = L.mash_sequence(fraction, count, dither_bits)
    assert len(logic) == count
    assert logic == list(model)


def test_mash_dither_outside_its_range_fails():
    with pytest.raises(L.LoopError):
        L.Modulator(L.Word.of(25 + 2 ** -20).fraction, dither_bits=20)


def test_word_limits():
    assert L.Word.of(20.625) == L.Word(20, 5 << 21)
    with pytest.raises(L.LoopError):
        L.Word.of(26.5)
    with pytest.raises(L.LoopError):
        L.Word.of(17.5)


# g_T estimator

def test_gt_resolution_rounds_to_nearest():
    assert L.resolve_gt(100, 100) == 16
    assert L.resolve_gt(150, 100) == 24
    assert L.resolve_gt(1025, 1000) == 16
    assert L.resolve_gt(1035, 1000) == 17
    assert L.resolve_gt(-50, 100) == 0
    assert L.resolve_gt(500, 100) == 31
    with pytest.raises(L.LoopError):
        L.resolve_gt(0, 0)


def test_estimator_finds_unity_gain(blocks, settings):
    cold = L.cold_lock(blocks, settings, 20.625, seed=1)
    assert cold.gt_code == 16
    assert cold.gt_inactive == 0
    assert cold.locked


def test_estimator_refuses_a_word_with_no_modulator_activity(blocks, settings):
    # At N = 25 + 2^-20 the sums of the estimate are 0/0: the code stays at 16, flagged, and is retried.
    cold = L.cold_lock(blocks, settings, 25 + 2 ** -20, seed=0)
    assert cold.gt_code == 16
    assert cold.gt_inactive >= 1
    assert not cold.loop.estimate["done"]
    assert cold.locked
    cold.loop.run_for(256)
    assert cold.loop.estimate["attempts"] >= 3
    assert cold.loop.estimate["inactive"] == cold.loop.estimate["attempts"]
    assert cold.loop.gt_code == 16


@pytest.mark.parametrize("lag", [1, 3])
def test_estimator_with_the_wrong_lag_reads_a_wrong_sign(blocks, settings, lag):
    cold = L.cold_lock(blocks, replace(settings, estimator_lag=lag), 20.625, seed=0)
    assert cold.gt_code <= 2


# Band search and calibration

def test_band_search_keeps_the_nearest_centre(blocks, settings):
    for word in (20.625, 25.3, 18.4):
        cold = L.cold_lock(blocks, settings, word, seed=0)
        target = word * FR
        centres = {c: 1 / blocks.period(c, 32) for c in range(128)}
        nearest = min(centres, key=lambda c: abs(centres[c] - target))
        assert cold.coarse == nearest


def test_gain_calibration_reads_the_fine_gain(blocks, settings):
    cold = L.cold_lock(blocks, settings, 20.625, seed=0)
    fast, slow = L.gain_codes(L.Reading(0.0, True, False, False, round(8192 * (20.625 - cold.readings[cold.coarse]))))
    assert slow - fast == 16
    true = (1 / blocks.period(cold.coarse, fast) - 1 / blocks.period(cold.coarse, slow)) / 16 / FR
    assert cold.fine_gain == pytest.approx(true, rel=0.03)
    assert cold.gains.fine_gain == round(8 / cold.fine_gain)


def reading(delta):
    return L.Reading(20.0, True, delta < 0, False, delta)


def test_gain_readings_centre_on_the_target():
    # 16 codes apart, the centre a code for each 1/32 period a reference, rounded, limited to 20 codes
    assert L.gain_codes(reading(0)) == (24, 40)
    assert L.gain_codes(reading(-2048)) == (32, 48)
    assert L.gain_codes(reading(2048)) == (16, 32)
    assert L.gain_codes(reading(-127)) == (24, 40)
    assert L.gain_codes(reading(-128)) == (25, 41)
    assert L.gain_codes(reading(-4915)) == (43, 59)
    assert L.gain_codes(reading(-9000)) == (44, 60)
    assert L.gain_codes(reading(9000)) == (4, 20)


def test_gain_readings_stay_near_over_the_range(blocks, settings):
    for word in np.arange(18.0, 26.01, 0.25):
        cold = L.cold_lock(blocks, settings, float(word), seed=1)
        assert cold.flag == "", f"N = {word}: {cold.flag}"


def test_a_gain_reading_far_from_the_target_fails_the_start(settings):
    steep = typed.TypedBlocks(fine_span_steps=24.0)
    gain = (steep.frequency(60, 24) - steep.frequency(60, 25)) / FR
    assert 8 * gain > 0.6
    cold = L.cold_lock(steep, settings, 20.625, seed=0)
    assert not cold.locked
    assert "gain reading at fine" in cold.flag
    assert not cold.loop.closed


def test_a_reading_past_the_decode_limit_is_broken(blocks, settings):
    loop = L.Loop(blocks, settings, 20.625, seed=0)
    loop.visited, loop.reading_refs = [], []
    loop.run_for(1)
    ratios = {(c, f): 1 / blocks.period(c, f) / FR for c in range(128) for f in range(65)}
    # codes 0.52 to 0.58 period a reference from the target: the count keeps up, the words are not placed
    codes = next(k for k, r in ratios.items() if 0.52 <= r - 20.625 < 0.58)
    result = L.read_frequency(loop, *codes)
    assert not result.near and result.broken
    near_codes = min(ratios, key=lambda k: abs(ratios[k] - 20.625 - 0.3))
    result = L.read_frequency(loop, *near_codes)
    assert result.near and not result.broken and result.fast
    assert result.delta == pytest.approx(8192 * (20.625 - ratios[near_codes]), abs=40)


def test_flat_fine_bank_fails_calibration(settings):
    flat = typed.TypedBlocks(fine_span_steps=0.0)
    cold = L.cold_lock(flat, settings, 20.625, seed=0)
    assert not cold.locked
    assert cold.flag.startswith("calibration failed")
    assert not cold.loop.closed
    # left at the searched band and mid fine code
    assert cold.loop.pending[-1][1:] == (cold.coarse, L.FINE_MAX // 2)


def test_calibration_that_succeeds_leaves_no_flag(blocks, settings):
    assert L.cold_lock(blocks, settings, 20.625, seed=0).flag == ""


def test_cold_lock_is_within_the_specification(blocks, settings):
    cold = L.cold_lock(blocks, settings, 20.625, seed=2)
    assert cold.locked
    assert cold.lock_time(FR) < 10e-6
    assert cold.pin_reference <= cold.lock_reference


# The start's counts against rtl/

RTL = Path(__file__).resolve().parents[1] / "rtl"


def rtl_parameter(module, name):
    text = (RTL / f"{module}.sv").read_text()
    found = re.findall(rf"\b(?:local)?param(?:eter)?\s+int\s+{name}\s*=\s*(\d+)\s*[,;)\n]", text)
    assert len(found) == 1, f"{module}.sv declares {name} {len(found)} times as a plain integer"
    return int(found[0])


def rtl_count(module, name):
    if (module, name) == ("calibrator", "DIVIDE_STEPS"):
        last = re.findall(r"if \(step == 5'd(\d+)\) s_state <= S_PRESET;", (RTL / "calibrator.sv").read_text())
        assert len(last) == 1
        return int(last[0]) + 1
    return rtl_parameter(module, name)


@pytest.mark.parametrize("key", sorted(L.LOGIC_COUNTS))
def test_model_counts_are_the_logic_counts(key):
    assert L.LOGIC_COUNTS[key] == rtl_count(*key), f"{key[0]}.{key[1]}"


def test_the_top_passes_its_own_wake_count_and_no_other():
    assert rtl_parameter("akeclk_top", "WAKE_REFS") == L.logic_count("sequencer", "WAKE_REFS")
    assert rtl_parameter("akeclk_core", "WAKE_REFS") == L.logic_count("sequencer", "WAKE_REFS")
    counted = {name for _, name in L.LOGIC_COUNTS}
    for top in ("akeclk_top", "akeclk_core"):
        overrides = re.findall(r"\.(\w+)\(\w+\)", " ".join(re.findall(r"#\((.*?)\)\s*\w+\s*\(",
                                                                      (RTL / f"{top}.sv").read_text())))
        assert set(overrides) & counted <= {"WAKE_REFS"}


def test_a_count_that_differs_is_caught(monkeypatch):
    monkeypatch.setitem(L.LOGIC_COUNTS, ("calibrator", "WINDOW_REFS"), 16)
    assert L.LOGIC_COUNTS[("calibrator", "WINDOW_REFS")] != rtl_count("calibrator", "WINDOW_REFS")


def test_cold_start_runs_the_logic_sequence(blocks, settings):
    cold = L.cold_lock(blocks, settings, 20.625, seed=0)
    reads = cold.loop.reading_refs
    # seven search bits, the last code and the next, two gain readings and the reading at the closing codes
    assert len(reads) == 12
    assert max(reads) == L.READING_FULL_REFS
    # code 64 runs 0.68 period a reference slow on these blocks, so its count runs two cycles out late in the
    # window; the next trials are farther and end sooner
    assert L.READING_FULL_REFS - 8 < reads[0] < L.READING_FULL_REFS
    assert all(r < L.READING_FULL_REFS // 2 for r in reads[1:4])
    assert reads[-1] == L.READING_FULL_REFS
    free_run = L.READING_SETUP_REFS + L.logic_count("calibrator", "FIND_REFS")
    before_close = (L.START_REFS + sum(L.READING_SETUP_REFS + r for r in reads) + free_run + L.DIVIDE_REFS
                    + L.CLOSE_REFS)
    assert cold.close_reference == before_close + 1


# Step responses against the linear loop

def linear_phase_step(kp, ki, latency, refs):
    """Phase error after a unit phase step at index 0, from the loop's difference equation.

    A code formed from the word at edge n reaches the DCO at n + latency, so the
    interval from n to n + 1 runs a (1 - part) share at the code of word n - w
    and the rest at that of word n - w - 1 (latency = w + part).
    """
    whole = math.floor(latency)
    part = latency - whole
    e = np.zeros(refs)
    u = np.zeros(refs)
    e[0] = 1.0
    total = 0.0
    for n in range(refs - 1):
        total += e[n]
        u[n] = kp * e[n] + ki * total
        late = u[n - whole] if n - whole >= 0 else 0.0
        early = u[n - whole - 1] if n - whole - 1 >= 0 else 0.0
        e[n + 1] = e[n] - (1 - part) * late - part * early
    return e


def test_phase_step_matches_the_linear_loop(blocks, settings):
    cold = L.cold_lock(blocks, settings, 25.0, seed=0)
    # The ideal loop runs on a continuous fine code, so it is preset where the DCO runs at exactly N = 25, not
    # at the mean of a quantized run, whose small frequency error would ramp through the response.
    integral = brentq(lambda fine: FR * blocks.period(cold.coarse, fine) - 1 / 25.0, 0.0, float(L.FINE_MAX))
    preset = L.Preset(coarse=cold.coarse, integral=integral, gains=cold.gains, acquisition=False)
    response = L.step_response(blocks, settings, 25.0, preset, 60, "phase", 1.0, step_at=10, ideal=True)
    error = response["filter_input"][10:] - response["filter_input"][9]
    fine = int(round(preset.integral))
    k_true = (1 / blocks.period(cold.coarse, fine - 1) - 1 / blocks.period(cold.coarse, fine + 1)) / 2 / FR
    per_period = cold.gains.fine_gain / 8 * k_true
    kp = cold.gains.tracking.proportional.value * per_period
    ki = cold.gains.tracking.integral.value * per_period
    expected = linear_phase_step(kp, ki, settings.code_latency, 50)
    assert np.max(np.abs(error - expected)) < 0.01
    assert error[0] == pytest.approx(1.0, abs=0.01)
    # the first code from the step reaches the DCO 1.5 references on, so the second word still reads it whole
    assert error[1] == pytest.approx(1.0, abs=0.01)
    assert error[3] < 0.95
    # the same loop with half a reference of latency is visibly different
    assert np.max(np.abs(error - linear_phase_step(kp, ki, 0.5, 50))) > 0.05


def test_frequency_step_moves_the_integral_the_right_way(blocks, settings):
    cold = L.cold_lock(blocks, settings, 25.0, seed=0)
    integral = float(np.mean(cold.loop.record.integral[-32:]))
    preset = L.Preset(coarse=cold.coarse, integral=integral, gains=cold.gains, acquisition=False)
    faster = L.step_response(blocks, settings, 25.0, preset, 400, "frequency", 1e-3, step_at=5, ideal=True)
    gain = cold.fine_gain
    expected = integral + 25.0 * 1e-3 / gain
    assert faster["integral"][-1] == pytest.approx(expected, abs=0.15)
    assert abs(faster["filter_input"][-1]) < 0.01
    assert faster["filter_input"][20] < 0


def test_step_response_rejects_an_unknown_step(blocks, settings):
    cold = L.cold_lock(blocks, settings, 25.0, seed=0)
    preset = L.Preset(coarse=cold.coarse, integral=20.0, gains=cold.gains)
    with pytest.raises(L.LoopError):
        L.step_response(blocks, settings, 25.0, preset, 10, "ramp", 1.0)
    with pytest.raises(L.LoopError, match="base"):
        L.step_response(blocks, settings, 25.0, preset, 10, "phase", 1.0, step_at=1)


# Restart and base

@pytest.mark.parametrize("phase, remainder", [(1.03, 0.03), (0.6, -0.4), (-1.2, -0.2), (-0.3, -0.3)])
def test_base_word_leaves_only_the_sub_period_part(blocks, settings, phase, remainder):
    cold = L.cold_lock(blocks, settings, 25.0, seed=0)
    preset = L.Preset(coarse=cold.coarse, integral=float(np.mean(cold.loop.record.integral[-32:])),
                      gains=cold.gains, acquisition=False, phase_error=phase)
    response = L.step_response(blocks, settings, 25.0, preset, 6, ideal=True)
    assert response["word"][0] == 0.0
    assert response["word"][1] == pytest.approx(remainder, abs=1e-6)
    assert response["word"][2] == pytest.approx(remainder, abs=0.01)
    assert list(response["used"]) == [False, False, True, True, True, True]


def test_filter_error_has_no_limit_of_its_own(blocks, settings):
    cold = L.cold_lock(blocks, settings, 25.0, seed=0)
    preset = L.Preset(coarse=cold.coarse, integral=32.0, gains=cold.gains, acquisition=False)
    response = L.step_response(blocks, settings, 25.0, preset, 5, "phase", -12.0, step_at=2, ideal=True)
    ki = cold.gains.tracking.integral.value * cold.gains.fine_gain / 8
    assert response["integral"][2] - response["integral"][1] == pytest.approx(12.0 * ki, rel=0.02)
    assert response["fine"][3] == 32
    assert response["fine"][4] == L.FINE_MAX


# Period estimate and lock detector

def test_period_estimate_is_a_block_mean_in_sixteenths():
    estimate = L.PeriodEstimate(16 * 33)
    for _ in range(15):
        estimate.add(2 * 34)
    assert estimate.period == 16 * 33
    estimate.add(2 * 34)
    assert estimate.period == 16 * 34
    assert estimate.reciprocal == pytest.approx(65536 / 34, abs=1)
    assert estimate.window == pytest.approx(2 / 34 * 1024, abs=1)
    half = L.PeriodEstimate(16 * 33 + 8)
    assert half.reciprocal == pytest.approx(65536 / 33.5, abs=2)
    with pytest.raises(L.LoopError):
        L.PeriodEstimate(16 * 130)


def test_lock_needs_eight_in_a_row():
    detector = L.LockDetector()
    flags = [detector.update(True, True) for _ in range(7)]
    assert not any(flags)
    assert not detector.update(False, True)
    assert not any(detector.update(True, True) for _ in range(7))
    assert detector.update(True, True)


def test_lock_drops_after_four_outside_the_wide_window():
    detector = L.LockDetector()
    for _ in range(8):
        detector.update(True, True)
    # outside +-2 steps but inside +-8 never drops it
    assert all(detector.update(False, True) for _ in range(20))
    for _ in range(3):
        assert detector.update(False, False)
    assert detector.update(True, True)
    for _ in range(3):
        assert detector.update(False, False)
    assert not detector.update(False, False)
    assert detector.lost


def test_a_word_that_cannot_be_placed_counts_outside_the_wide_window():
    detector = L.LockDetector()
    for _ in range(8):
        detector.update(True, True)
    for _ in range(3):
        assert detector.miss()
    assert detector.update(False, True)
    for _ in range(3):
        assert detector.miss()
    assert not detector.miss()
    assert detector.lost


def test_a_slip_drops_lock_at_once():
    detector = L.LockDetector()
    for _ in range(8):
        detector.update(True, True)
    assert not detector.slip()
    assert detector.lost
    assert not any(detector.update(True, True) for _ in range(7))
    assert detector.update(True, True)


def test_lock_follows_the_detector_in_the_loop(blocks, settings):
    cold = L.cold_lock(blocks, settings, 25.0, seed=0)
    record = cold.loop.record
    locked = np.asarray(record.locked)
    first = int(np.argmax(locked))
    used = np.asarray(record.used)
    inside = np.abs(np.asarray(record.lock_error)) <= np.asarray(record.lock_window) + 1e-12
    window = [i for i in range(first + 1) if used[i]][-8:]
    assert all(inside[i] for i in window)
    assert cold.lock_reference >= record.reference[first]


# Relock

def test_relock_from_standby(blocks, settings):
    cold = L.cold_lock(blocks, settings, 20.625, seed=0)
    cold.loop.run_for(200)
    for phase in (200e-12, -200e-12, 95e-12, -95e-12):
        for drift in (0.002, -0.002):
            result = L.relock(cold.loop, phase, drift, seed=1)
            assert result.lock_reference is not None
            assert result.time(FR) < 300e-9


def test_relock_beyond_the_fine_range_never_locks(blocks, settings):
    cold = L.cold_lock(blocks, settings, 20.625, seed=0)
    cold.loop.run_for(200)
    result = L.relock(cold.loop, 0.0, 0.05, seed=1, limit_refs=120)
    assert result.lock_reference is None
    assert max(result.record.fine) == L.FINE_MAX


# REF pulses lost or added, and divider slips, in lock. The pin must fall within LOSS_REFS references of the
# fault and the loop must lock again within the start-up's RELOCK_REFS and hold to their end.

LOSS_REFS = 8
FAULTS = {
    "one_lost": lambda loop: loop.lose_references(1),
    "two_lost": lambda loop: loop.lose_references(2),
    "three_lost": lambda loop: loop.lose_references(3),
    "six_lost": lambda loop: loop.lose_references(6),
    "extra": lambda loop: loop.extra_reference(),
    "count_slip": lambda loop: loop.slip_count(),
}


@pytest.fixture(scope="module")
def locked_loops(blocks, settings):
    loops = {}
    for word in (20.625, 25.7):
        cold = L.cold_lock(blocks, settings, word, seed=0)
        assert cold.locked
        cold.loop.run_for(200)
        loops[word] = cold.loop
    return loops


@pytest.mark.parametrize("word", (20.625, 25.7))
@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_a_fault_in_lock_drops_the_pin_and_the_loop_locks_again(locked_loops, word, fault):
    loop = copy.deepcopy(locked_loops[word])
    assert loop.detector.locked
    FAULTS[fault](loop)
    start = len(loop.record.locked)
    loop.run_for(L.logic_count("startup", "RELOCK_REFS"))
    flags = loop.record.locked[start:]
    assert False in flags, "lock never dropped"
    dropped = flags.index(False)
    assert dropped + 1 + L.PIN_LAG_REFS <= LOSS_REFS
    assert loop.detector.lost
    assert True in flags[dropped:], "no relock"
    relocked = flags.index(True, dropped)
    assert all(flags[relocked:]), f"relock at word {relocked} not held"


def test_a_count_off_the_divider_leaves_the_filter_alone_until_taken_up(locked_loops):
    loop = copy.deepcopy(locked_loops[20.625])
    integral = loop.integral
    loop.lose_references(1)
    loop.run_for(L.logic_count("phase_decode", "STRAY_WORDS") + 1)
    assert loop.integral == integral
    assert not any(loop.record.used[-L.logic_count("phase_decode", "STRAY_WORDS") - 1:])
    assert loop.stage == "base" and loop.count_error == 0


# the model's TDC with t0 kept signed, against the interface word at 5.15625 and 6.5 GHz

def interface_levels(t_ref, t0, period, last_rise):
    """Levels of q[0..71] for a clock rising at last_rise + k period: q[i] is it high at t_ref - t0 - i step."""
    times = t_ref - t0 - np.arange(72) * TDC_STEP
    return (times - last_rise) % period < period / 2


def model_taps(t0, hz, fracs):
    loop = L.Loop(Blocks("t0", lambda c, f: 1 / hz, TDC_STEP, t0), L.Settings(), 20.625)
    taps = []
    for frac in fracs:
        loop.frac = frac
        taps.append(loop.tdc_word()[0])
    return taps


def interface_taps(t0, hz, fracs):
    """The tap before the word's first 1 -> 0 step, with the last DCO rise frac periods before REF."""
    period = 1 / hz
    taps = []
    for frac in fracs:
        levels = interface_levels(0.0, t0, period, -frac * period)
        taps.append(next(i for i in range(1, 72) if levels[i - 1] and not levels[i]) - 1)
    return taps


FRACS = (np.arange(128) + 0.31) / 128


@pytest.mark.parametrize("hz", [FIT_HZ, 6.5e9])
def test_model_tdc_places_edges_as_the_interface_with_the_fitted_t0(hz):
    t0 = fitted_t0()
    assert t0 == pytest.approx(T0, abs=0.6 * TDC_STEP)
    assert model_taps(t0, hz, FRACS) == interface_taps(t0, hz, FRACS)


def test_model_tdc_with_a_folded_t0_misplaces_edges_at_6_5_ghz():
    t0 = fitted_t0()
    folded = t0 % (1 / FIT_HZ)
    assert model_taps(folded, FIT_HZ, FRACS) == interface_taps(t0, FIT_HZ, FRACS)
    wrong = sum(a != b for a, b in zip(model_taps(folded, 6.5e9, FRACS), interface_taps(t0, 6.5e9, FRACS)))
    assert wrong == len(FRACS)


@pytest.mark.parametrize("hz", [FIT_HZ, 6.5e9])
def test_model_phase_carries_t0_with_its_sign(hz):
    # without the modulator both words read the error plus t0 in periods, the quantised one half a tap more
    # since its tap is the last one still high
    t0 = fitted_t0()
    loop = L.Loop(Blocks("t0", lambda c, f: 1 / hz, TDC_STEP, t0), L.Settings(), 20.0)
    assert loop.lock_point() == pytest.approx(-t0 * hz)
    readings = []
    for frac in FRACS:
        loop.frac = frac
        tap, _, wraps = loop.tdc_word()
        fraction = tap * loop.period_estimate.reciprocal / 65536
        readings.append(frac - fraction - wraps)
    assert np.mean(readings) == pytest.approx((t0 + TDC_STEP / 2) * hz, abs=1 / 64)
    assert np.ptp(readings) < 1.5 * TDC_STEP * hz
