"""Edge model of the DCO, divider, sampler and TDC against known answers and rtl/tb/model_divider.sv."""

import re
import subprocess

import pytest

from rtl_run import BENCHES, ROOT
from model.blocks import tdc_transitions
from model.edges import AnalogSide, EdgeError, Oscillator, Sampler, fine_count, tdc_word


class FixedStart:
    """Stands in for the random generator: the ring starts a fixed time after enable."""

    def __init__(self, delay):
        self.delay = delay

    def uniform(self, low, high):
        return self.delay


def ring(period, first, coarse=64, fine=32):
    return Oscillator(lambda c, f: period, FixedStart(first), coarse, fine)


def edges_of(oscillator, until):
    seen = []
    oscillator.run_until(until, lambda t, level: seen.append((t, level)))
    return seen


def test_ring_toggles_every_half_period_from_its_start():
    seen = edges_of(ring(200e-12, 30e-12), 1e-9)
    assert [level for _, level in seen[:4]] == [1, 0, 1, 0]
    assert seen[0][0] == pytest.approx(130e-12)
    assert seen[1][0] == pytest.approx(230e-12)
    assert len(seen) == 9


def test_ring_stops_low_and_restarts_after_enable():
    oscillator = ring(200e-12, 30e-12)
    edges_of(oscillator, 140e-12)
    oscillator.set_enable(False, 140e-12)
    seen = edges_of(oscillator, 1e-9)
    # the half period in progress ends with a fall and the ring stays low
    assert seen == [(pytest.approx(230e-12), 0)]
    oscillator.set_enable(True, 1e-9)
    seen = edges_of(oscillator, 1.2e-9)
    assert seen[0] == (pytest.approx(1.13e-9), 1)


def test_ring_follows_its_codes_and_drift():
    oscillator = Oscillator(lambda c, f: 100e-12 + 1e-12 * c + 0.1e-12 * f, FixedStart(0.0), 10, 20)
    assert oscillator.period() == pytest.approx(112e-12)
    oscillator.drift = 1.002
    assert oscillator.period() == pytest.approx(112e-12 / 1.002)
    with pytest.raises(EdgeError):
        oscillator.set_codes(128, 0)


def test_fine_count_of_thermometer_word():
    assert fine_count(0) == 0
    assert fine_count((1 << 37) - 1) == 37
    assert fine_count((1 << 64) - 1) == 64
    with pytest.raises(EdgeError):
        fine_count(1 << 64)


def test_tdc_word_places_the_last_edges_by_tap():
    # rising edges at 130 + 200 k ps, falling at 230 + 200 k; REF at 1000 ps, tap 0 reads 20 ps before it
    oscillator = ring(200e-12, 30e-12)
    edges_of(oscillator, 1.5e-9)
    word = tdc_word(oscillator, 1e-9, 6e-12, 20e-12)
    levels = [word >> i & 1 for i in range(72)]
    marks = tdc_transitions(levels)
    # last rising edge 930 ps: 50 ps before tap 0's time 980 ps, so taps 0..8 are high and 9 is low
    assert marks[0] == (9, "rising")
    # last falling edge 830 ps, 150 ps before tap 0: taps up to 25 low, 26 high
    assert marks[1] == (26, "falling")
    assert [i for i, sense in marks if sense == "rising"][1] - marks[0][0] == 33


def test_tdc_word_of_a_stopped_ring_is_zero():
    oscillator = ring(200e-12, 30e-12)
    oscillator.set_enable(False, 0.0)
    edges_of(oscillator, 1e-9)
    assert tdc_word(oscillator, 1e-9, 6e-12, 20e-12) == 0


def test_sampler_takes_the_second_edge_or_the_third_when_late():
    sampler = Sampler(10e-12, 8e-12)
    sampler.ref_edge(1e-9)
    for k, t in enumerate((1.005e-9, 1.02e-9, 1.22e-9, 1.42e-9)):
        sampler.rising(t, 10 + k)
    # the edge at 1.005 ns is before REF + skew, so 1.22 ns is the second one after it
    assert sampler.div_r == 12
    sampler.ref_edge(2e-9)
    for k, t in enumerate((2.015e-9, 2.215e-9, 2.415e-9)):
        sampler.rising(t, 20 + k)
    # the first edge comes 5 ps after REF + skew, within the late window, so the third is taken
    assert sampler.div_r == 22
    with pytest.raises(EdgeError):
        Sampler(-1e-12, 8e-12)


TB = ROOT / "tests" / "cases" / "edges_divider_tb.sv"
FIRST_S, HALF_S, RELEASE_REF, REFS = 5.311e-15, 97.123e-15, 3, 200


def icarus_words(tmp_path):
    binary = tmp_path / "edges.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "edges_divider_tb", str(TB),
                    str(BENCHES / "model_divider.sv")], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    return [tuple(map(int, m)) for m in re.findall(r"^ref (\d+) div_r (\d+) div_f (\d+)$", out, re.MULTILINE)]


def python_words():
    side = AnalogSide(lambda c, f: 2 * HALF_S * 1e3, 0.0, 0.0, 10e-12, 8e-12)
    side.oscillator = Oscillator(lambda c, f: 2 * HALF_S * 1e3, FixedStart(FIRST_S * 1e3))
    words = []
    for refs in range(1, REFS + 1):
        rise = (4 * refs - 2) * 1e-9
        side.ref_edge(rise)
        if refs == RELEASE_REF:
            side.div_rst_n = 1
        side.run_until(rise + 2e-9)
        _, div_r, div_f = side.words()
        words.append((refs, div_r, div_f))
        side.p = 3 + refs % 3
    return words


def test_divider_and_sampler_match_the_verilog_model(tmp_path):
    expected = icarus_words(tmp_path)
    assert len(expected) == REFS
    got = python_words()
    assert got == expected
    # the words move: the divider runs and its count reaches the sampler
    assert len({w[1] for w in got[RELEASE_REF + 1:]}) > 3


# t0 kept signed: the TDC fitted at 5.15625 GHz, its words at that frequency and at 6.5 GHz

T0 = -10.5e-12
STEP = 5.88e-12
FIT_HZ = 5.15625e9


def interface_word(t_ref, t0, period, first_rise):
    """q[i] = 1 when a clock low until first_rise, rising at first_rise + k period, is high at t_ref - t0 - i step."""
    word = 0
    for i in range(72):
        t = t_ref - t0 - i * STEP
        if t >= first_rise and (t - first_rise) % period < period / 2:
            word |= 1 << i
    return word


def fitted_t0():
    """t0 from interface words at 5.15625 GHz whose first REF comes just after the clock's first edge."""
    from model.blocks import TDC_DCO_LEAD, fit_tdc
    period = 1 / FIT_HZ
    first_rise = 0.4e-9
    captures = []
    for k in range(6):
        t_ref = first_rise + TDC_DCO_LEAD * period + 2.0137e-9 * k
        word = interface_word(t_ref, T0, period, first_rise)
        captures.append((t_ref, [bool(word >> i & 1) for i in range(72)]))
    step, t0 = fit_tdc(captures, period, first_rise, first_rise + period / 2, first_rise=first_rise)
    assert step == pytest.approx(STEP, rel=0.01)
    return t0


@pytest.mark.parametrize("hz", [FIT_HZ, 6.5e9])
def test_tdc_word_with_the_fitted_t0_is_the_interface_word(hz):
    t0 = fitted_t0()
    assert t0 == pytest.approx(T0, abs=0.6 * STEP)
    period = 1 / hz
    oscillator = ring(period, 30e-12)
    first_rise = edges_of(oscillator, 1.3e-9)[0][0]
    refs = [1e-9 + period * k / 29 for k in range(29)]
    assert all(tdc_word(oscillator, t, STEP, t0) == interface_word(t, t0, period, first_rise) for t in refs)


def test_a_t0_folded_into_a_period_is_a_different_word_at_6_5_ghz():
    t0 = fitted_t0()
    folded = t0 % (1 / FIT_HZ)
    oscillator = ring(1 / FIT_HZ, 30e-12)
    first_rise = edges_of(oscillator, 1.3e-9)[0][0]
    # at the fit's own frequency the fold is invisible
    assert tdc_word(oscillator, 1.1e-9, STEP, folded) == interface_word(1.1e-9, t0, 1 / FIT_HZ, first_rise)
    period = 1 / 6.5e9
    oscillator = ring(period, 30e-12)
    first_rise = edges_of(oscillator, 1.3e-9)[0][0]
    refs = [1e-9 + period * k / 29 for k in range(29)]
    assert all(tdc_word(oscillator, t, STEP, folded) != interface_word(t, t0, period, first_rise) for t in refs)


def test_words_wait_for_tap_0_when_it_samples_after_ref():
    side = AnalogSide(lambda c, f: 1 / 6.5e9, STEP, T0, 10e-12, 8e-12)
    side.ref_edge(1e-9)
    with pytest.raises(EdgeError, match="tap 0"):
        side.words()
    side.run_until(1e-9 - T0)
    side.words()
