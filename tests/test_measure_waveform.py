import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def sine(f, phase=0.0, step=2e-12, stop=10e-9):
    t = np.arange(0, stop, step)
    return t, np.sin(2 * np.pi * f * t + phase)


# Crossings, period, count

def test_rising_and_falling_crossings_of_a_sine():
    t, v = sine(1e9, phase=0.3)
    rising = measure.crossings(t, v, 0.0, "rising")
    falling = measure.crossings(t, v, 0.0, "falling")
    first_rise = (1 - 0.3 / (2 * np.pi)) * 1e-9
    assert rising[0] == pytest.approx(first_rise, abs=0.05e-12)
    assert falling[0] == pytest.approx(first_rise - 0.5e-9, abs=0.05e-12)
    assert np.allclose(np.diff(rising), 1e-9, atol=0.05e-12)


def test_crossing_interpolates_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.2, 1.0])
    assert measure.crossings(t, v, 0.6, "rising")[0] == pytest.approx(1.5)
    assert measure.crossings(t, v[::-1], 0.6, "falling")[0] == pytest.approx(0.5)


def test_crossings_reject_bad_edge_and_garbled_waveforms():
    t, v = sine(1e9)
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.0, "up")
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        measure.crossings(t, bad, 0.0)
    with pytest.raises(MeasureError):
        measure.crossings(t[::-1], v, 0.0)
    with pytest.raises(MeasureError):
        measure.crossings(t, v[:-1], 0.0)


def test_period_and_frequency_of_a_dco_like_clock():
    f = 5.15625e9
    t = np.arange(0, 4e-9, 0.5e-12)
    v = 0.35 + 0.35 * np.tanh(4 * np.sin(2 * np.pi * f * t))
    assert measure.frequency(t, v, 0.35) == pytest.approx(f, rel=1e-5)
    assert measure.frequency(t, v, 0.35, "falling") == pytest.approx(f, rel=1e-5)
    assert measure.period(t, v, 0.35, start=1e-9) == pytest.approx(1 / f, rel=1e-5)


def test_period_needs_two_crossings():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.period(t, t * 1e9, 0.5)


def test_count_edges_in_a_window():
    t, v = sine(1e9, stop=20e-9)
    assert measure.count_edges(t, v, 0.0, 2.5e-9, 12.5e-9) == 10
    assert measure.count_edges(t, v, 0.0, 2.5e-9, 7.5e-9, "falling") == 5
    with pytest.raises(MeasureError):
        measure.count_edges(t, v, 0.0, 5e-9, 30e-9)
    with pytest.raises(MeasureError):
        measure.count_edges(t, v, 0.0, 5e-9, 4e-9)


# Lock and settling

def test_lock_index_returns_first_reference_of_held_run():
    errors = [5, 0.5, 0.5, 3, 0, 0, 0, 0, 0, 0, 0, 0, 0, 4]
    assert measure.lock_index(errors, step=1.0) == 4
    assert measure.lock_index([-e for e in errors], step=1.0) == 4


def test_lock_window_is_in_tdc_steps():
    errors = np.full(20, 1.5)
    assert measure.lock_index(errors, step=1.0) == 0
    assert measure.lock_index(errors, step=0.5) is None
    assert measure.lock_index(errors, step=0.75) == 0


def test_lock_needs_the_whole_run():
    seven = [9] + [0] * 7 + [9] + [0] * 8
    assert measure.lock_index(seven, step=1.0) == 9
    assert measure.lock_index([0] * 7, step=1.0) is None


def test_lock_rejects_garbled_input():
    with pytest.raises(MeasureError):
        measure.lock_index([0, np.nan, 0], step=1.0)
    with pytest.raises(MeasureError):
        measure.lock_index([], step=1.0)
    with pytest.raises(MeasureError):
        measure.lock_index([0] * 10, step=0.0)


def test_settling_time_of_a_first_order_step():
    tau = 10e-9
    t = np.linspace(0, 200e-9, 20001)
    x = 1 - np.exp(-t / tau)
    assert measure.settling_time(t, x, 0.02, final=1.0) == pytest.approx(tau * math.log(50), rel=1e-3)
    assert measure.settling_time(t, -x, 0.02, final=-1.0) == pytest.approx(tau * math.log(50), rel=1e-3)


def test_settling_time_not_settled():
    t = np.linspace(0, 1, 11)
    assert measure.settling_time(t, t, 0.05, final=2.0) is None
    with pytest.raises(MeasureError):
        measure.settling_time(t, t, 0.0)


def test_step_response_error_is_rms_over_reference_peak():
    reference = np.array([0.0, 2.0, 1.0, 1.0, 1.0])
    assert measure.step_response_error_pct(reference + 0.2, reference) == pytest.approx(10.0)
    assert measure.step_response_error_pct(reference, reference) == 0.0
    assert measure.step_response_error_pct(-reference - 0.2, -reference) == pytest.approx(10.0)


def test_step_response_error_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.step_response_error_pct([1, 2, 3], [1, 2])
    with pytest.raises(MeasureError):
        measure.step_response_error_pct([1, 2], [0, 0])
    with pytest.raises(MeasureError):
        measure.step_response_error_pct([1, np.nan], [1, 2])


# Spectra

def test_spur_of_a_clock_picks_the_worse_sideband():
    fs, n = 40e9, 2 ** 16
    t = np.arange(n) / fs
    fc, fm = 6.2513e9, 250e6
    for upper, lower in ((0.01, 0.003), (0.003, 0.01)):
        v = (np.cos(2 * np.pi * fc * t) + upper * np.cos(2 * np.pi * (fc + fm) * t)
             + lower * np.cos(2 * np.pi * (fc - fm) * t))
        assert measure.spur_dbc(t, v, fm) == pytest.approx(-40.0, abs=0.1)


def test_spur_of_a_phase_modulated_clock():
    fs, n = 40e9, 2 ** 16
    t = np.arange(n) / fs
    beta = 0.02
    v = np.cos(2 * np.pi * 6.25e9 * t + beta * np.sin(2 * np.pi * 250e6 * t))
    assert measure.spur_dbc(t, v, 250e6, carrier_hz=6.25e9) == pytest.approx(20 * math.log10(beta / 2), abs=0.1)


def test_spur_needs_a_long_enough_record():
    t = np.arange(256) / 40e9
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, np.cos(2 * np.pi * 6e9 * t), 250e6)


def test_sideband_from_a_phase_sequence_and_edges():
    f_dco = 5.15625e9
    n = np.arange(8192)
    tie = 0.5e-12 * np.sin(2 * np.pi * 31.25e6 * n / f_dco)
    phase, rate = measure.edge_phase(n / f_dco + tie)
    assert rate == pytest.approx(f_dco, rel=1e-8)
    peak = 2 * np.pi * 0.5e-12 * f_dco
    assert measure.sideband_dbc(phase, rate, 31.25e6) == pytest.approx(20 * math.log10(peak / 2), abs=0.1)
    with pytest.raises(MeasureError):
        measure.sideband_dbc(phase, rate, rate)


def test_band_power_of_a_flat_density():
    f = np.linspace(0, 10, 101)
    assert measure.band_power(f, np.full(101, 2.0), 1.0, 3.0) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        measure.band_power(f, np.full(101, 2.0), 3.0, 1.0)


# ngspice output, made by running the RC case: the waveforms are not committed

@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    """The RC case's raw and wrdata files, and a raw file cut off after 2,000 bytes."""
    work = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "model_rc.sp", work)
    done = subprocess.run(["ngspice", "-b", "model_rc.sp"], cwd=work, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    files = {"tran": work / "rc.raw", "ac": work / "rc_ac.raw", "wrdata": work / "rc_wr.txt",
             "pairs": work / "rc_pairs.txt", "truncated": work / "rc_truncated.raw"}
    files["truncated"].write_bytes(files["tran"].read_bytes()[:2000])
    return files


def test_raw_transient_of_the_rc_case(rc):
    vectors = measure.raw_vectors(rc["tran"], ["time", "v(out)", "v(in)"])
    t, out = vectors["time"], vectors["v(out)"]
    assert t.size == 79
    at = np.argmin(abs(t - 3.01e-9))
    assert out[at] == pytest.approx(1 - math.exp(-(3.01e-9 - 1.005e-9) / 1e-9), abs=2e-3)
    assert vectors["v(in)"][at] == pytest.approx(1.0)


def test_raw_ac_is_complex(rc):
    vectors = measure.raw_vectors(rc["ac"], ["frequency", "v(out)"])
    f = vectors["frequency"].real
    h = vectors["v(out)"]
    pole = 1 / (2 * np.pi * 1e3 * 1e-12)
    assert np.allclose(abs(h), 1 / np.sqrt(1 + (f / pole) ** 2), rtol=1e-6)


def test_raw_fails_on_missing_vector_and_garbled_file(rc, tmp_path):
    with pytest.raises(MeasureError, match="no vector"):
        measure.raw_vectors(rc["tran"], ["v(nowhere)"])
    with pytest.raises(MeasureError):
        measure.read_raw(rc["truncated"])
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "missing.raw")


def test_wrdata_with_names_and_in_pairs(rc):
    named = measure.read_wrdata(rc["wrdata"], ["v(out)", "v(in)"])
    paired = measure.read_wrdata(rc["pairs"], ["v(out)", "v(in)"])
    raw = measure.raw_vectors(rc["tran"], ["time", "v(out)"])
    assert np.allclose(named["scale"], raw["time"], rtol=1e-6)
    assert np.allclose(named["v(out)"], raw["v(out)"], atol=1e-8)
    assert np.allclose(paired["v(in)"], named["v(in)"])
    assert not np.allclose(paired["v(in)"], paired["v(out)"])


def test_wrdata_fails_on_missing_vector(rc):
    with pytest.raises(MeasureError, match="no vector"):
        measure.read_wrdata(rc["wrdata"], ["v(nowhere)"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(rc["pairs"], ["v(out)", "v(in)", "v(x)"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(rc["truncated"], ["v(out)"])


def test_check_log_fails_on_an_aborted_run():
    with pytest.raises(MeasureError, match="timestep too small|aborted"):
        measure.check_log(CASES / "model_aborted.log")


STOPPED = "1 : condition met: stop  when v(done) > 0.35\ndoAnalyses: pause requested\nrun simulation interrupted\n"


def test_check_log_passes_a_run_ended_by_its_own_stop(tmp_path):
    log = tmp_path / "settle.log"
    log.write_text("Doing analysis at TEMP = 25.000000\n" + STOPPED)
    measure.check_log(log, interrupted_by="v(done) > 0.35")
    with pytest.raises(MeasureError, match="interrupted"):
        measure.check_log(log)
    with pytest.raises(MeasureError, match="interrupted"):
        measure.check_log(log, interrupted_by="v(done) > 0.3")


def test_check_log_fails_an_abort_even_after_its_own_stop(tmp_path):
    log = tmp_path / "settle.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 2.03e-09\nrun simulation(s) aborted\n" + STOPPED)
    with pytest.raises(MeasureError, match="timestep too small|aborted"):
        measure.check_log(log, interrupted_by="v(done) > 0.35")


def test_response_error_reads_known_ratios():
    from model.measure import response_error_pct
    model = np.array([0.3, 0.2, 0.1, -0.05, 0.0])
    assert response_error_pct(model, model) == 0.0
    assert response_error_pct(2 * model, model) == pytest.approx(100.0)
    assert response_error_pct(-model, model) == pytest.approx(200.0)


@pytest.mark.parametrize("measured, modelled", [([1.0, 2.0], [1.0]), ([1.0], [0.0]), ([np.nan], [1.0]), ([], [])])
def test_response_error_refuses_bad_responses(measured, modelled):
    from model.measure import MeasureError, response_error_pct
    with pytest.raises(MeasureError):
        response_error_pct(measured, modelled)
