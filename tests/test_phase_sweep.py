import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import phase_sweep_measure as psm

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 6.5e9
STEP = 5.85e-12
REF_STEP = PERIOD / 77
REFERENCES = 155


def ramp_theta(references=REFERENCES, step=STEP):
    """Phase words of a TDC of the given step as REF moves REF_STEP later each reference."""
    true = np.arange(references) * REF_STEP + 3e-12
    taps = np.floor(true / step)
    theta = -np.round(64 * taps * step / PERIOD).astype(int)
    return true, theta


def test_clean_ramp_reads_under_one_step():
    true, theta = ramp_theta()
    jump, _, _ = psm.largest_jump(psm.decoded_position(theta, PERIOD), true, STEP)
    assert 0.3 < jump < 1.0


def test_whole_period_jump_reads_a_period_in_steps():
    true, theta = ramp_theta()
    theta[80:] -= 64
    jump, sign, where = psm.largest_jump(psm.decoded_position(theta, PERIOD), true, STEP)
    assert jump == pytest.approx(PERIOD / STEP, abs=1.0)
    assert sign == 1
    assert where == 80


def test_jump_back_reads_the_same_size_with_its_sign():
    true, theta = ramp_theta()
    theta[80:] += 64
    jump, sign, where = psm.largest_jump(psm.decoded_position(theta, PERIOD), true, STEP)
    assert jump == pytest.approx(PERIOD / STEP, abs=1.0)
    assert sign == -1
    assert where == 80


@pytest.mark.parametrize("first, second", [(64, -32), (-32, 64)])
def test_the_larger_of_two_jumps_is_taken_in_either_order(first, second):
    true, theta = ramp_theta()
    theta[40:] -= first
    theta[100:] -= second
    jump, _, where = psm.largest_jump(psm.decoded_position(theta, PERIOD), true, STEP)
    assert where == (40 if abs(first) > abs(second) else 100)
    assert jump == pytest.approx(PERIOD / STEP, abs=1.0)


def test_a_word_falling_as_ref_moves_later_is_no_jump():
    true = np.arange(20) * REF_STEP
    theta = -64 * true / PERIOD
    assert np.allclose(psm.jumps(psm.decoded_position(theta, PERIOD), true), 0.0, atol=1e-18)
    # the sign swapped reads twice the REF step, and a decode that moves twice as far reads one REF step
    assert np.allclose(psm.jumps(psm.decoded_position(-theta, PERIOD), true), -2 * REF_STEP)
    assert np.allclose(psm.jumps(psm.decoded_position(2 * theta, PERIOD), true), REF_STEP)


def test_records_are_read_in_order():
    records = psm.read_records(CASES / "phase_sweep_records.txt", expected=5)
    assert list(records.index) == [1, 2, 3, 4, 5]
    assert list(records.theta) == [-27, -28, -28, -29, -30]
    assert records.miss.sum() == 1
    assert records.slip.sum() == 1


@pytest.mark.parametrize("name", ["phase_sweep_records_garbled.txt", "phase_sweep_records_gap.txt", "no_such_file.txt"])
def test_bad_records_fail(name):
    with pytest.raises(psm.SweepError):
        psm.read_records(CASES / name)


def test_short_records_fail(tmp_path):
    with pytest.raises(psm.SweepError):
        psm.read_records(CASES / "phase_sweep_records.txt", expected=6)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(psm.SweepError):
        psm.read_records(empty)


def test_positions_that_do_not_pair_fail():
    with pytest.raises(psm.SweepError):
        psm.jumps([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(psm.SweepError):
        psm.jumps([0.0, np.nan], [0.0, 1.0])
    with pytest.raises(psm.SweepError):
        psm.jumps([0.0], [0.0])
    with pytest.raises(psm.SweepError):
        psm.largest_jump([0.0, 1.0], [0.0, 1.0], 0.0)


def test_base_and_unplaced_words_from_the_records():
    records = psm.read_records(CASES / "phase_sweep_records.txt", expected=5)
    assert psm.base_reference(records) == 1
    assert psm.unplaced_after_base(records) == 1
    records.miss[:] = 1
    assert psm.base_reference(records) == -1
    assert psm.unplaced_after_base(records) == 5


def test_summary_is_read(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text("found_offset -1 checked 64 wrong 4 offset -1 period_start 285 period_low 284 period_high 286\n")
    summary = psm.read_summary(path)
    assert (summary.found_offset, summary.checked, summary.wrong, summary.offset) == (-1, 64, 4, -1)
    assert (summary.period_start, summary.period_low, summary.period_high) == (285, 284, 286)


@pytest.mark.parametrize("text", ["", "found_offset x checked 64 wrong x offset x period_start X period_low X period_high X\n",
                                  "found_offset 0 checked 64\n", "found_offset 0 checked 64 wrong 2 offset 0 period_start 573 "
                                  "period_low 571 period_high 574\nfound_offset 0\n"])
def test_bad_summary_fails(tmp_path, text):
    path = tmp_path / "summary.txt"
    path.write_text(text)
    with pytest.raises(psm.SweepError):
        psm.read_summary(path)
    with pytest.raises(psm.SweepError):
        psm.read_summary(tmp_path / "none.txt")


# the bench's own helpers (no ngspice)

def test_fit_offset_is_folded_to_half_a_period():
    import phase_sweep as ps
    # t0 of about -11 ps and the 10 ps sampler skew put the decision just before tap 0 at every corner
    assert ps.fit_offset_taps(PERIOD, 5.925e-12, -11.26e-12) == pytest.approx(-0.21, abs=0.01)
    assert ps.fit_offset_taps(PERIOD, 5.925e-12, PERIOD - 11.26e-12) == pytest.approx(-0.21, abs=0.01)
    assert ps.fit_offset_taps(PERIOD, 4.3e-12, 80e-12) == pytest.approx(90e-12 / 4.3e-12 - PERIOD / 4.3e-12)


# The decode in Icarus on words from ideal blocks: REF swept as in the bench, a TDC of the corner's step and
# t0 from the transistor runs, and the divider model sampled 10 ps after REF with its 8 ps late window

def behavioural_words(step, t0, skew=10e-12, late=8e-12):
    import phase_sweep as ps
    from model import divider
    plan = ps.Plan("tt")
    period, first = plan.period, plan.first_dco
    refs = plan.ref_times()
    release = math.ceil((refs[0] + ps.RELEASE_AFTER - first) / period - 0.5)
    edges = int((refs[-1] - first) / period) + 8
    states = divider.simulate([ps.N_INT - 16] * (edges // ps.N_INT + 2), edges, release).states
    words = []
    for ref in refs:
        decision = ref + skew
        rise = math.floor((decision - first) / period) + 1
        rise += 2 if first + rise * period - decision < late else 1
        fall = math.floor((decision - first) / period - 0.5) + 1
        fall += 2 if first + (fall + 0.5) * period - decision < late else 1
        q = [int((ref - t0 - i * step - first) % period < period / 2) for i in range(72)]
        words.append((q, states[rise].word, states[fall].word))
    return words, refs - np.arange(refs.size) * ps.N_INT * period - first


# TDC step and t0 of the transistor runs at 6.5 GHz (tt, ss, ff)
FITS = {"tt": (5.93e-12, -11.3e-12), "ss": (8.65e-12, -16.8e-12), "ff": (4.30e-12, -11.0e-12)}


# Listed miss: at the ff step every word is placed with no slip, but a fresh 16-sample period estimate in
# closed loop rescales the fraction and moves one word by 1/64 period against REF's step, 1.02 TDC steps in
# all (note: Phase sweep: the period estimate's refresh at ff)
REFRESH_MISS = pytest.mark.xfail(strict=True, reason="period estimate refresh at the ff step")


@pytest.mark.parametrize("corner", ["ss", "tt", pytest.param("ff", marks=REFRESH_MISS)])
def test_decode_at_reset_places_every_word(tmp_path, corner):
    import phase_sweep as ps
    step, t0 = FITS[corner]
    words, true = behavioural_words(step, t0)
    ps.compile_decode(tmp_path, words)
    records, summary = ps.decode(tmp_path, len(words))
    assert summary.checked == 64 and summary.wrong <= ps.FINDER_WRONG_LIMIT
    assert abs(summary.offset - ps.fit_offset_taps(PERIOD, step, t0)) <= 1.5
    assert abs(summary.period_start / 16 - PERIOD / step) < 0.25
    assert psm.base_reference(records) == 1
    assert psm.unplaced_after_base(records) == 0
    assert records.slip.sum() == 0
    jump, _, _ = psm.largest_jump(psm.decoded_position(records.theta, PERIOD), true[records.index], step)
    assert jump <= 1.0


def test_the_ff_words_pass_on_a_held_period(tmp_path):
    import phase_sweep as ps
    step, t0 = FITS["ff"]
    words, true = behavioural_words(step, t0)
    ps.compile_decode(tmp_path, words)
    # the estimate held at its value at the start, from then on
    (tmp_path / "hold.v").write_text("`timescale 1ps/1ps\nmodule hold;\n    initial begin\n"
                                     "        wait (phase_sweep_tb.decoding_pass);\n"
                                     "        force phase_sweep_tb.core.tdc.period = phase_sweep_tb.period_start;\n"
                                     "    end\nendmodule\n")
    rtl = sorted(str(path) for path in (ps.ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", "phase_sweep_tb.vvp", "-s", "phase_sweep_tb", "-s", "hold",
                    "phase_sweep_tb.v", "hold.v", *rtl], cwd=tmp_path, check=True, capture_output=True)
    records, summary = ps.decode(tmp_path, len(words))
    assert summary.period_low == summary.period_high == summary.period_start
    assert psm.unplaced_after_base(records) == 0 and records.slip.sum() == 0
    jump, _, _ = psm.largest_jump(psm.decoded_position(records.theta, PERIOD), true[records.index], step)
    assert jump < 0.7


def test_a_decision_half_a_period_off_slips(tmp_path):
    import phase_sweep as ps
    step, t0 = FITS["tt"]
    words, true = behavioural_words(step, t0)
    ps.compile_decode(tmp_path, words)
    records, _ = ps.decode(tmp_path, len(words), 13)
    jump, _, _ = psm.largest_jump(psm.decoded_position(records.theta, PERIOD), true[records.index], step)
    assert records.slip.sum() + psm.unplaced_after_base(records) > 0
    assert jump > 10


@pytest.mark.parametrize("direction, expected", [(1, 3), (-1, 6)])
def test_offset_margin_stops_at_the_first_failing_offset(monkeypatch, direction, expected):
    import phase_sweep as ps
    monkeypatch.setattr(ps, "decode", lambda work, count, offset=None: (offset, None))
    assert ps.offset_margin(None, 10, 20, lambda offset: 14 <= offset <= 23, direction) == expected


def test_offset_margin_stops_at_the_end_of_the_range(monkeypatch):
    import phase_sweep as ps
    monkeypatch.setattr(ps, "decode", lambda work, count, offset=None: (offset, None))
    assert ps.offset_margin(None, 10, 29, lambda offset: True, 1) == 2
    assert ps.offset_margin(None, 10, -30, lambda offset: True, -1) == 2
