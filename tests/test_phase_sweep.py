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


# the bench's own helpers (no ngspice, no Icarus)

def test_decode_settings_follow_the_loop_bench_rule():
    import phase_sweep as ps
    tt = ps.decode_settings(PERIOD, 5.925e-12, PERIOD - 11.26e-12)
    assert (tt["period"], tt["offset_taps"], tt["restart_lag"]) == (415, 26, 38)
    # past 31 taps a whole period is folded into the offset and taken from the restart lag
    ff = ps.decode_settings(PERIOD, 4.15e-12, PERIOD - 11e-12)
    assert ff["offset_taps"] == 0
    assert ff["sample_offset"] == "6'sd0"
    late = ps.decode_settings(PERIOD, 4.15e-12, PERIOD - 30e-12)
    assert late["offset_taps"] == -5
    assert late["sample_offset"] == "-6'sd5"


@pytest.mark.parametrize("direction, expected", [(1, 3), (-1, 6)])
def test_offset_margin_stops_at_the_first_failing_offset(monkeypatch, direction, expected):
    import phase_sweep as ps
    monkeypatch.setattr(ps, "decode", lambda work, count, offset=None: offset)
    assert ps.offset_margin(None, 10, 20, lambda offset: 14 <= offset <= 23, direction) == expected


def test_offset_margin_stops_at_the_end_of_the_range(monkeypatch):
    import phase_sweep as ps
    monkeypatch.setattr(ps, "decode", lambda work, count, offset=None: offset)
    assert ps.offset_margin(None, 10, 29, lambda offset: True, 1) == 2
    assert ps.offset_margin(None, 10, -30, lambda offset: True, -1) == 2
