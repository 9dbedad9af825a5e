import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow_bench.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)
FlowError = flow_bench.FlowError


def case(name):
    return (CASES / name).read_text()


# Routing violations

def test_drc_report_counts_each_violation():
    assert flow_bench.parse_drc_report(case("flow_drc_routed.rpt")) == 5


def test_empty_drc_report_is_a_clean_route():
    assert flow_bench.parse_drc_report(case("flow_drc_clean.rpt")) == 0


def test_truncated_drc_report_fails():
    with pytest.raises(FlowError):
        flow_bench.parse_drc_report(case("flow_drc_garbled.rpt"))


def test_drc_report_with_foreign_line_fails():
    text = case("flow_drc_routed.rpt") + "total violations: 5\n"
    with pytest.raises(FlowError):
        flow_bench.parse_drc_report(text)


def test_route_log_gives_last_iteration():
    text = case("flow_route.log")
    assert flow_bench.parse_route_log(text) == 0
    assert flow_bench.parse_route_log(text[: text.index("Start 5th")]) == 1


def test_route_log_without_count_fails():
    with pytest.raises(FlowError):
        flow_bench.parse_route_log("[INFO DRT-0180] Post processing.\n")


def test_route_violations_checks_report_against_log(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_drc_clean.rpt", reports / "5_route_drc.rpt")
    assert flow_bench.route_violations(reports, logs) == 0

    shutil.copy(CASES / "flow_drc_routed.rpt", reports / "5_route_drc.rpt")
    with pytest.raises(FlowError, match="disagree"):
        flow_bench.route_violations(reports, logs)


def test_missing_drc_report_fails(tmp_path):
    (tmp_path / "logs").mkdir()
    shutil.copy(CASES / "flow_route.log", tmp_path / "logs" / "5_2_route.log")
    with pytest.raises(FlowError, match="missing"):
        flow_bench.route_violations(tmp_path / "reports", tmp_path / "logs")


# Timing, cells and power of one corner

def test_corner_log_known_figures():
    result = flow_bench.parse_corner_log(case("flow_sta_slow.log"))
    assert result["setup"] == pytest.approx(-17.88)
    assert result["hold"] == pytest.approx(54.04)
    assert flow_bench.worst(result) == pytest.approx(-17.88)
    assert result["cells"] == 4811
    assert result["cell_area"] == pytest.approx(545.26, abs=0.01)
    assert result["utilization"] == pytest.approx(52.0)
    assert result["power_w"] == pytest.approx(3.085e-4)
    assert result["leakage_w"] == pytest.approx(3.947e-6)
    assert result["die"] == pytest.approx((36.746, 36.746))


def test_cells_without_liberty_fail():
    text = case("flow_sta_slow.log").replace("untimed_instances 0", "untimed_instances 20904")
    with pytest.raises(FlowError, match="no Liberty cell"):
        flow_bench.parse_corner_log(text)


def test_missing_untimed_count_fails():
    text = case("flow_sta_slow.log").replace("untimed_instances 0\n", "")
    with pytest.raises(FlowError, match="untimed"):
        flow_bench.parse_corner_log(text)


def test_worst_picks_the_lower_slack_in_either_order():
    assert flow_bench.worst({"setup": -12.5, "hold": 40.0}) == -12.5
    assert flow_bench.worst({"setup": 40.0, "hold": -12.5}) == -12.5


def test_slack_lines_are_setup_then_hold_by_name():
    slack = flow_bench.parse_worst_slack("worst slack min -3.10\nworst slack max 250.00\n")
    assert slack == {"setup": 250.0, "hold": -3.1}


def test_infinite_slack_fails():
    with pytest.raises(FlowError):
        flow_bench.parse_worst_slack("worst slack max INF\nworst slack min 12.00\n")


def test_missing_hold_slack_fails():
    with pytest.raises(FlowError):
        flow_bench.parse_worst_slack("worst slack max 12.00\n")


def test_corner_log_in_nanoseconds_fails():
    text = case("flow_sta_slow.log").replace(" time 1ps", " time 1ns")
    with pytest.raises(FlowError, match="unit"):
        flow_bench.parse_corner_log(text)


def test_corner_log_without_power_total_fails():
    text = "\n".join(line for line in case("flow_sta_slow.log").splitlines()
                     if not line.startswith("Total "))
    with pytest.raises(FlowError):
        flow_bench.parse_corner_log(text)


def test_truncated_corner_log_fails():
    text = case("flow_sta_slow.log")
    with pytest.raises(FlowError):
        flow_bench.parse_corner_log(text[: text.index("== power")])


def test_corner_log_with_error_fails():
    text = case("flow_sta_slow.log").replace("== slack\n", "== slack\nError: no such file\n")
    with pytest.raises(FlowError):
        flow_bench.parse_corner_log(text)


def test_power_components_must_add_up():
    text = case("flow_sta_slow.log").replace("3.085e-04 100.0%", "6.085e-04 100.0%")
    with pytest.raises(FlowError, match="add up"):
        flow_bench.parse_corner_log(text)


def test_cell_counts_must_add_up():
    text = case("flow_sta_slow.log").replace("Inverter                               1212",
                                             "Inverter                               1213")
    with pytest.raises(FlowError, match="add up"):
        flow_bench.parse_corner_log(text)


# Liberty lists from the flow

def test_lib_lists_from_make():
    text = "SLOW_LIB_FILES: a_SS.lib b_SS.lib\nFAST_LIB_FILES: a_FF.lib\n"
    lists = flow_bench.parse_lib_lists(text, ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
    assert lists == {"SLOW_LIB_FILES": ["a_SS.lib", "b_SS.lib"], "FAST_LIB_FILES": ["a_FF.lib"]}


def test_empty_lib_list_fails():
    with pytest.raises(FlowError):
        flow_bench.parse_lib_lists("SLOW_LIB_FILES: \n", ["SLOW_LIB_FILES"])
    with pytest.raises(FlowError):
        flow_bench.parse_lib_lists("FAST_LIB_FILES: a.lib\n", ["SLOW_LIB_FILES", "FAST_LIB_FILES"])


# Build stamp

def test_digest_follows_rtl_and_flow_inputs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("FLOW_HOME", "/nokit/flow")
    with pytest.raises(FlowError, match="no RTL"):
        flow_bench.input_digest()

    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "core.sv").write_text("module core; endmodule\n")
    with pytest.raises(FlowError, match="missing"):
        flow_bench.input_digest()

    (tmp_path / "flow").mkdir()
    for name in flow_bench.FLOW_INPUTS:
        (tmp_path / name).write_text("# input\n")
    first = flow_bench.input_digest()
    assert flow_bench.input_digest() == first
    (tmp_path / "flow" / "constraint.sdc").write_text("# changed\n")
    assert flow_bench.input_digest() != first
