import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import div as bench  # noqa: E402
from model import divider  # noqa: E402


@pytest.mark.parametrize("frequency", [4.5e9, 6.5e9, 12e9])
def test_reference_walks_through_the_whole_period(frequency):
    stim = bench.Stimulus(frequency, bench.functional_words(), bench.REF_PERIOD)
    phases = (np.arange(30) * stim.ref_period / stim.period) % 1.0
    assert np.histogram(phases, bins=5, range=(0, 1))[0].min() >= 4
    assert abs(stim.ref_period - bench.REF_PERIOD) < stim.period


def test_functional_words_cover_the_mash_and_both_extremes():
    ratios = [w + divider.RATIO_MIN for w in bench.functional_words()]
    assert {16, 17, 28, 31} <= set(ratios)
    assert {19, 20, 21, 22} <= set(ratios[:6])


def test_speed_words_take_every_count_bit_both_ways():
    run = divider.simulate(bench.speed_words(), 200, release=bench.RESET_EDGES)
    seen = {run.states[b].g for b in run.boundaries}
    assert seen == set(divider.GRAY)


def test_p_waves_change_between_edges_and_hold_each_word():
    words = [0, 15, 5]
    stim = bench.Stimulus(5e9, words, bench.REF_PERIOD)
    vdd = 0.7
    for i, wave in enumerate(stim.p_waves(vdd)):
        values = [float(x) for x in wave.split()]
        times, levels = values[0::2], values[1::2]
        assert times == sorted(times)
        # the driver inverts, so the source sits at vdd for a 0
        assert levels[0] == pytest.approx(vdd * (1 - (words[0] >> i & 1)))
        for t in times[1:]:
            phase = ((t - stim.first) / stim.period) % 1.0
            assert 0.4 < phase < 0.7
    assert stim.release_time() < stim.edge_time(stim.release) + stim.period / 2


def test_top_run_carries_the_functional_words_then_the_speed_words():
    words = bench.functional_words(top=True)
    plain = bench.functional_words()
    speed = bench.speed_words()
    assert words[:len(plain)] == plain
    assert words[len(plain) - 1:] == speed


@pytest.mark.parametrize("sweep", [0.0, 0.5])
def test_sweep_crosses_the_edge_and_ends_once_the_last_words_stand(sweep):
    words = [9] * 6
    stim = bench.Stimulus(bench.POWER_HZ, words, bench.SWEEP_REF_PERIOD, stop_cycles=5, sweep=sweep)
    edge = stim.edge_time(2 * bench.RESET_EDGES + sweep)
    refs = stim.ref_delay + np.arange(bench.SWEEP_REFS) * stim.ref_period
    leads = edge + np.arange(bench.SWEEP_REFS) * round(stim.ref_period / stim.period) * stim.period - refs
    assert leads[0] == pytest.approx(bench.SWEEP_LEAD)
    assert leads[-1] == pytest.approx(-bench.SWEEP_LEAD)
    assert refs[-1] + bench.READY < stim.stop < refs[-1] + bench.READY + 4 * stim.period
    run = divider.simulate(words, stim.edges + 2, release=bench.RESET_EDGES)
    assert len(run.boundaries) >= 4


@pytest.mark.parametrize("results, steps, margin", [
    # every step counts right: the top step ends the search
    ({1.0: True, 1.5: True}, [1.5], 1.5),
    # late at 1.5 and 1.3
    ({1.0: True, 1.5: False, 1.3: False, 1.15: True}, [1.5, 1.3, 1.15], 1.15),
    ({1.0: True, 1.5: False, 1.3: False, 1.15: False}, [1.5, 1.3, 1.15], 1.0),
    # wrong at the search's own top: no margin, whatever the higher steps gave
    ({1.0: False, 1.5: True}, [1.5], 0.0),
])
def test_speed_search_goes_down_from_the_top(results, steps, margin):
    known = {1.0: results[1.0]}
    planned = {1.0, 1.5}
    run = [1.5]
    while True:
        known[run[-1]] = results[run[-1]]
        step = bench.next_speed_step(known, planned)
        if step is None:
            break
        planned.add(step)
        run.append(step)
    assert run == steps
    assert bench.speed_margin(known) == margin


def test_speed_margin_needs_the_first_step():
    with pytest.raises(KeyError):
        bench.speed_margin({1.5: True})


@pytest.mark.parametrize("corner, chgtol", [("tt", "3e-16"), ("ss", "3e-16"), ("ff", "1e-17")])
def test_deck_takes_the_corner_charge_tolerance(corner, chgtol):
    stim = bench.Stimulus(6e9, [0, 1], bench.REF_PERIOD)
    text = bench.deck(stim, "header.spice", "cells.spice", "run.txt", 0.7, bench.CHGTOL[corner])
    assert f"chgtol={chgtol}" in text
    assert "set num_threads=1" in text
