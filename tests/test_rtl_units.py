"""Unit benches of the loop logic under Icarus, and the reading of their results."""


import pytest

from rtl_run import BenchError, failures, figure, rtl_copy, run_bench

UNITS = {
    "tb_mash": ["mash"],
    "tb_noise_filter": ["mash", "noise_filter"],
    "tb_loop_filter": ["loop_filter"],
    "tb_tdc_decode": ["tdc_decode", "first_two", "prefix_or"],
    "tb_lock_detect": ["lock_detect"],
    "tb_phase_decode": ["phase_decode", "div_table"],
    "tb_offset_finder": ["offset_finder"],
}


@pytest.mark.parametrize("top", sorted(UNITS))
def test_unit_bench_passes(top, tmp_path):
    out = run_bench(top, UNITS[top], tmp_path)
    assert failures(out) == 0, out


def test_cancellation_lag_off_by_one_fails_the_bench(tmp_path):
    rtl = rtl_copy(tmp_path, "rtl_noise_filter_lag.patch")
    out = run_bench("tb_noise_filter", UNITS["tb_noise_filter"], tmp_path, rtl=rtl)
    assert failures(out) >= 2, out


START_CASES = [
    "first word 1.75 periods from its prediction",
    "first word refused",
    "first base two periods off",
]


def test_decode_with_the_old_first_word_misses_the_start_cases(tmp_path):
    """The decode that predicted its base from the restart lag alone and let a refused first word anchor
    the next (the reverse of the change to the first word that can be placed) fails the start cases."""
    rtl = rtl_copy(tmp_path, "rtl_decode_old_first_word.patch")
    out = run_bench("tb_phase_decode", UNITS["tb_phase_decode"], tmp_path, rtl=rtl)
    assert failures(out) == len(START_CASES), out
    for case in START_CASES:
        assert any(line.startswith(f"FAIL {case}") for line in out.splitlines()), out


def test_result_reader_takes_the_count():
    assert failures("ok   a\nfailures = 0\n") == 0
    assert failures("FAIL a\nFAIL b\nfailures = 2\n") == 2
    assert figure("unknown_outputs = 7\nfailures = 1\n", "unknown_outputs") == 7


@pytest.mark.parametrize("text", [
    "ok   everything\n",                      # no count: the bench stopped early
    "failures = none\n",                      # garbled
    "failures = 0\nfailures = 0\n",           # two runs in one output
    "FAIL check\nfailures = 0\n",             # a FAIL line that was not counted
])
def test_result_reader_refuses_bad_output(text):
    with pytest.raises(BenchError):
        failures(text)
