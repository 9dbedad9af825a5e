import numpy as np
import pytest

import tdc_measure as tm
import tdc_mismatch as mm


def fake_run(thresholds):
    """A flop run stand-in: each copy decides late exactly when its offset exceeds its threshold."""
    def run(copies, name):
        t = np.array([0.0, 1e-12])
        diffs = []
        for label, kind, offset, shifts in copies:
            later = offset > thresholds[label]
            level = 0.7 if later == (kind == "rise") else -0.7
            diffs.append(np.array([0.0, level]))
        return t, np.array(diffs)
    return run


def test_late_reads_the_pre_edge_level_for_each_kind():
    assert mm.late("rise", 0.6) and not mm.late("rise", -0.6)
    assert mm.late("fall", -0.6) and not mm.late("fall", 0.6)


def test_bisect_finds_each_flip_to_the_last_halving():
    flip = {"rise": 4e-12, "fall": 3e-12}
    specs = [("rise", {}), ("fall", {}), ("rise", {"Ntail": 0.01}), ("fall", {"Nin1": -0.01})]
    truth = {"b0": 4.3e-12, "b1": 1.1e-12, "b2": 7.9e-12, "b3": 3.0e-12}
    found = mm.bisect(None, None, None, specs, flip, 0.0, run=fake_run(truth))
    step = (mm.BRACKET[1] - mm.BRACKET[0]) / 2 ** mm.HALVINGS
    assert found == pytest.approx([truth[f"b{j}"] for j in range(4)], abs=step)


def test_bisect_refuses_a_flip_outside_its_range():
    flip = {"rise": 0.0, "fall": 0.0}
    truth = {"b0": 20e-12}
    with pytest.raises(tm.TdcError):
        mm.bisect(None, None, None, [("rise", {})], flip, 0.0, run=fake_run(truth))


def test_last_early_finds_the_single_change():
    offsets = np.arange(-3, 4) * 1e-12
    assert mm.last_early(offsets, [0, 0, 0, 0, 1, 1, 1]) == pytest.approx(0.0)
    assert mm.last_early(offsets, [0, 1, 1, 1, 1, 1, 1]) == pytest.approx(-3e-12)
    with pytest.raises(tm.TdcError):
        mm.last_early(offsets, [0, 1, 0, 1, 1, 1, 1])
    with pytest.raises(tm.TdcError):
        mm.last_early(offsets, [1, 1, 1, 1, 1, 1, 1])


def test_flop_model_adds_slopes_and_curvature():
    sigmas = np.array([0.01, 0.02])
    nominal = 5e-12
    # device a: 0.3 ps per 10 mV, straight; device b: -0.1 ps per 20 mV, plus 0.2 ps at +-20 mV
    plus = np.array([nominal + 0.3e-12, nominal - 0.1e-12 + 0.2e-12])
    minus = np.array([nominal - 0.3e-12, nominal + 0.1e-12 + 0.2e-12])
    model = mm.FlopModel(["Na", "Nb"], sigmas, nominal, plus, minus)
    assert model.offset({}) == pytest.approx(nominal)
    assert model.offset({"Na": 0.01}) == pytest.approx(nominal + 0.3e-12)
    assert model.offset({"Na": -0.005}) == pytest.approx(nominal - 0.15e-12)
    assert model.offset({"Nb": 0.02}) == pytest.approx(nominal + 0.1e-12)
    assert model.offset({"Nb": -0.02}) == pytest.approx(nominal + 0.3e-12)


def synthetic_line(delays, clock, vdd=0.7):
    """Waveforms of a line run: DCO pulse, REF edge, tap pairs crossing at the given delays."""
    t = np.arange(0, 1.2e-9, 0.5e-12)
    def step(at):
        return np.clip((t - at) / 10e-12 + 0.5, 0, 1)

    rise_at, fall_at, ref_at = 30e-12, 110e-12, 1.0e-9
    waves = [vdd * (step(rise_at) - step(fall_at)), vdd * step(ref_at)]
    for d in delays:
        up = step(rise_at + d) * (1 - step(fall_at + d))
        waves += [vdd * up, vdd * (1 - up)]
    waves.append(vdd * step(ref_at + clock))
    return t, np.array(waves)


def test_line_times_measure_each_tap_from_its_own_edge():
    delays = np.array([20e-12, 26e-12, 33e-12])
    t, waves = synthetic_line(delays, clock=25e-12)
    crossing, clocks, edges = mm.line_times(t, waves, 0.7, 3, 1)
    assert crossing["rise"] == pytest.approx(delays, abs=0.2e-12)
    assert crossing["fall"] == pytest.approx(delays, abs=0.2e-12)
    assert clocks == pytest.approx([25e-12], abs=0.2e-12)


def test_line_times_refuse_a_tap_that_never_crosses():
    t, waves = synthetic_line(np.array([20e-12, 26e-12]), clock=25e-12)
    waves[5] = waves[4]          # tap 1's pair stuck equal
    with pytest.raises(tm.TdcError):
        mm.line_times(t, waves, 0.7, 2, 1)


def test_flop_lines_rename_nodes_and_add_their_own_shift():
    body = ["Ntail t clk vss vss nmos_slvt l=20n nfin=4", "Cw1 t vss {wire_c*cscale}"]
    lines = mm.flop_lines(body, "r3_", {"clk": "ck", "vss": "0"}, {"Ntail": 0.012})
    assert lines[0] == "Nr3_tail r3_t ck 0 0 nmos_slvt l=20n nfin=4 delvtrand=1.200000e-02"
    assert lines[1] == "Cr3_w1 r3_t 0 {wire_c*cscale}"


def test_flop_model_error_counts_twice_against_the_step():
    assert mm.flop_model_lsb(0.035e-12, 5.88e-12) == pytest.approx(0.0119, abs=1e-4)


def test_flop_model_within_its_bound_passes():
    mm.check_flop_model(0.035e-12, 5.88e-12)
    mm.check_flop_model(0.14e-12, 5.88e-12)


def test_flop_model_past_its_bound_fails_the_bench():
    with pytest.raises(tm.TdcError):
        mm.check_flop_model(0.16e-12, 5.88e-12)
    with pytest.raises(tm.TdcError):
        mm.check_flop_model(float("nan"), 5.88e-12)
    with pytest.raises(tm.TdcError):
        mm.check_flop_model(0.035e-12, 0.0)
