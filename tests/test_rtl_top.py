"""akeclk_top and its calibration units under Icarus: register block, g_T estimator, and the start-up
around behavioural DCO, TDC, divider and sampler."""

import pytest

from rtl_run import failures, rtl_copy, run_bench

UNITS = {
    "tb_config_regs": ["config_regs"],
    "tb_gt_estimator": ["gt_estimator"],
    "tb_startup": ["startup"],
}


@pytest.mark.parametrize("top", sorted(UNITS))
def test_unit_bench_passes(top, tmp_path):
    out = run_bench(top, UNITS[top], tmp_path)
    assert failures(out) == 0, out


def centre_for(fcw):
    """DCO frequency at coarse 64 that puts the target 10 MHz below the centre of band 41."""
    return fcw * 250e6 + 10e6 - 60e6 * 23


# The default DCO puts 20.625 10 MHz below the centre of band 41 with 2.5 MHz fine steps, so the search must
# keep band 41, a fine-gain word of 800 and an integral preset of 36 codes (2304); the two ends of the range
# do the same at the fast corner's 4 ps TDC step and the slow corner's 11 ps. "outside" asks for 6.5 GHz
# of a DCO whose top band reaches 6.18 GHz; "notune" has a fine bank that does nothing; "integer" is N = 25,
# where the estimator sees no modulator activity; "lose" moves the DCO 2% in lock. "cold_n25.7_fine7" has 7 MHz
# fine steps, so its gain readings run 0.49 and 0.41 period a reference from the target and the divider's count
# may slip by two cycles while the slope is still good. "blind" starts with DECODE at its reset value and a
# sampler whose two words always agree, so the offset check after the band search must fail with cause 4.
# "measure_n18.3_ff" is cold_n18.3_ff with DECODE at its reset value: the band search reads band 40 while the
# sampler offset is still settling, and must keep it as fast from the divider's count. "preset" starts from
# CODES without the calibration, with DECODE at its reset value, so the period must be measured at the loaded
# codes before the loop closes.
TOP_CASES = {
    "cold": {},
    "cold_n18.3_ff": {"FCW": 18.3, "CENTRE_HZ": centre_for(18.3), "TDC_STEP_FS": 4000},
    "cold_n25.3_ss": {"FCW": 25.3, "CENTRE_HZ": centre_for(25.3), "TDC_STEP_FS": 11000},
    "cold_n25.7_fine7": {"FCW": 25.7, "CENTRE_HZ": centre_for(25.7), "FINE_HZ": 7e6, "EXPECT_FINE_GAIN": 286,
                         "EXPECT_INTEGRAL": 2139},
    "outside": {"FCW": 26.0, "CENTRE_HZ": 4.9e9, "COARSE_HZ": 20e6},
    "notune": {"FINE_HZ": 0.0},
    "blind": {},
    "measure_n18.3_ff": {"FCW": 18.3, "CENTRE_HZ": centre_for(18.3), "TDC_STEP_FS": 4000, "MEASURE_DECODE": 1},
    "preset": {"MEASURE_DECODE": 1},
    "integer": {"FCW": 25.0, "CENTRE_HZ": 4.88e9},
    "lose": {},
}


@pytest.mark.parametrize("case", sorted(TOP_CASES))
def test_top_around_behavioural_blocks(case, tmp_path):
    parameters = {"CASE": f'"{case.split("_")[0]}"', **TOP_CASES[case]}
    out = run_bench("tb_top", "all", tmp_path, models=("model_dco", "model_divider"), parameters=parameters)
    assert failures(out) == 0, out
    assert "no unknown output" in out, out


def test_cold_start_fails_with_the_band_search_sign_swapped(tmp_path):
    rtl = rtl_copy(tmp_path, "rtl_band_search_sign.patch")
    out = run_bench("tb_top", "all", tmp_path, rtl=rtl, models=("model_dco", "model_divider"),
                    parameters={"CASE": '"cold"', "END_AT_FAILURE": 1})
    assert failures(out) > 0, out
