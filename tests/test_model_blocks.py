import os
from pathlib import Path

import numpy as np
import pytest

from model import blocks as B


def words(step, t0, period, duty=0.5, refs=6, phase0=3e-12, first_rise=None):
    """TDC words as the interface defines them: q[i] = dco high at t_ref - t0 - i*step.

    With first_rise the clock is low before that edge, and the first REF comes as long after it as in
    the TDC deck.
    """
    start = 1e-9 if first_rise is None else first_rise + B.TDC_DCO_LEAD * period
    captures = []
    for k in range(refs):
        t_ref = 2e-9 * k + start
        times = t_ref - t0 - np.arange(B.TDC_TAPS) * step
        phase = ((times - phase0) / period) % 1.0
        levels = phase < duty
        if first_rise is not None:
            levels &= times >= first_rise
        captures.append((t_ref, list(levels)))
    return captures


@pytest.mark.parametrize("step,t0", [(6e-12, 25e-12), (11e-12, 60e-12), (4e-12, 5e-12)])
def test_tdc_fit_recovers_step_and_offset(step, t0):
    period = 1 / 5.15625e9
    fitted_step, fitted_t0 = B.fit_tdc(words(step, t0, period), period, 3e-12, 3e-12 + period / 2)
    assert fitted_step == pytest.approx(step, rel=0.01)
    assert fitted_t0 == pytest.approx(t0 % period, abs=0.6 * step)


# t0 of the transistor TDC at tt and ff, and cases a good part of a period either side
SIGNED_CASES = [(5.88e-12, -10.5e-12), (4.19e-12, -9.2e-12), (5.88e-12, 30e-12), (8.6e-12, -60e-12),
                (4.19e-12, 60e-12)]


@pytest.mark.parametrize("hz", [5.15625e9, 6.5e9])
@pytest.mark.parametrize("step,t0", SIGNED_CASES)
def test_tdc_fit_keeps_t0_signed(step, t0, hz):
    period = 1 / hz
    phase0 = 0.37 * period
    captures = words(step, t0, period, phase0=phase0, first_rise=phase0 + 4 * period)
    fitted_step, fitted_t0 = B.fit_tdc(captures, period, phase0, phase0 + period / 2, first_rise=phase0 + 4 * period)
    assert fitted_step == pytest.approx(step, rel=0.01)
    assert fitted_t0 == pytest.approx(t0, abs=0.6 * step)


def test_tdc_fit_needs_a_word_past_the_first_edge():
    period, step, t0 = 1 / 5.15625e9, 5.88e-12, -10.5e-12
    # the clock's first edge long before the first REF: every word shows a running clock
    captures = words(step, t0, period, phase0=3e-12)
    with pytest.raises(B.BlocksError, match="first edge"):
        B.fit_tdc(captures, period, 3e-12, 3e-12 + period / 2, first_rise=3e-12 + period)


def test_tdc_fit_reads_rising_and_falling_boundaries():
    assert B.tdc_transitions([1, 1, 0, 0, 1]) == [(2, "rising"), (4, "falling")]
    assert B.tdc_transitions([0, 0, 0]) == []


def test_tdc_fit_fails_without_transitions():
    flat = [(1e-9 * k, [True] * B.TDC_TAPS) for k in range(6)]
    with pytest.raises(B.BlocksError):
        B.fit_tdc(flat, 1 / 5.15625e9, 0.0, 1e-10)


def test_tdc_fit_fails_on_scrambled_words():
    period = 1 / 5.15625e9
    rng = np.random.default_rng(0)
    scrambled = [(t, list(rng.random(B.TDC_TAPS) < 0.5)) for t, _ in words(6e-12, 25e-12, period)]
    with pytest.raises(B.BlocksError):
        B.fit_tdc(scrambled, period, 3e-12, 3e-12 + period / 2)


def test_corner_measurement_needs_its_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(B.BlocksError, match="netlist"):
        B.measure_corner(str(header), str(tmp_path / "none.spice"), tmp_path, "tt")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dco vdd vss en out\n.ends dco\n")
    with pytest.raises(B.BlocksError, match="tdc"):
        B.measure_corner(str(header), str(netlist), tmp_path, "tt")


def test_ngspice_failure_is_caught(tmp_path):
    deck = "akeclk model: a deck that cannot run\nR1 a 0 1k\n.control\nset num_threads=1\ntran 1p 1n\nquit\n.endc\n.end\n"
    bad = deck.replace("R1 a 0 1k", "X1 a 0 nocell")
    with pytest.raises((B.BlocksError, B.measure.MeasureError)):
        B.run_ngspice(bad, tmp_path, "bad")


def test_dco_fit_must_give_a_period(monkeypatch, tmp_path):
    class Fake:
        pass

    monkeypatch.setattr(B, "load_dco_fit", lambda: Fake)
    with pytest.raises(B.BlocksError, match="fit_corner"):
        B.measure_dco("h", "n", tmp_path)
    Fake.fit_corner = staticmethod(lambda header, netlist, workdir: object())
    with pytest.raises(B.BlocksError, match="period"):
        B.measure_dco("h", "n", tmp_path)


def test_missing_dco_fit_stops_the_model(monkeypatch):
    import importlib

    def missing(name):
        raise ModuleNotFoundError(f"No module named {name!r}")

    monkeypatch.setattr(importlib, "import_module", missing)
    with pytest.raises(B.BlocksError, match="DCO fit is missing"):
        B.load_dco_fit()


def test_blocks_from_a_dco_fit_keep_its_period():
    class Fit:
        def period(self, coarse, fine):
            return 1e-10 + 1e-12 * coarse + 1e-14 * fine

    blocks = B.Blocks.from_fit(Fit(), 6e-12, 20e-12, corner="tt")
    assert blocks.period(3, 10) == pytest.approx(1.031e-10)
    assert (blocks.tdc_step, blocks.tdc_offset, blocks.corner, blocks.dco_noise) == (6e-12, 20e-12, "tt", None)
