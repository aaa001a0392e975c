import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import ctrl_flow  # noqa: E402
from ctrl_flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Routing violations

def test_route_takes_the_last_iteration():
    assert ctrl_flow.route_violations(case("ctrl_flow_route.log"), case("ctrl_flow_drc.rpt")) == 3


def test_route_count_must_match_the_report():
    with pytest.raises(FlowError, match="lists 0"):
        ctrl_flow.route_violations(case("ctrl_flow_route.log"), "")


def test_clean_route_gives_zero():
    log = case("ctrl_flow_route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert ctrl_flow.route_violations(log, "") == 0


def test_route_log_without_count_fails():
    log = case("ctrl_flow_route.log").replace("Number of violations", "violations")
    with pytest.raises(FlowError, match="no violation count"):
        ctrl_flow.route_violations(log, case("ctrl_flow_drc.rpt"))


def test_route_log_with_error_fails():
    log = case("ctrl_flow_route.log") + "[ERROR DRT-0305] Net n1 of signal type SIGNAL is not routable by TritonRoute.\n"
    with pytest.raises(FlowError, match="error"):
        ctrl_flow.route_violations(log, case("ctrl_flow_drc.rpt"))


# Slack

def slack_lines(setup_slow, setup_fast, hold_slow, hold_fast):
    return (f"setup_slack slow = {setup_slow}\nhold_slack slow = {hold_slow}\n"
            f"setup_slack fast = {setup_fast}\nhold_slack fast = {hold_fast}\n")


def test_slack_known_answer():
    text = case("ctrl_flow_timing.log")
    assert ctrl_flow.worst_slacks(text) == pytest.approx((88.3645, 0.1984), abs=1e-4)


def test_slack_worst_in_either_order():
    assert ctrl_flow.worst_slacks(slack_lines(10.5, 12.0, 0.30, 0.20)) == (10.5, 0.20)
    assert ctrl_flow.worst_slacks(slack_lines(12.0, 10.5, 0.20, 0.30)) == (10.5, 0.20)


def test_negative_slack_keeps_its_sign():
    assert ctrl_flow.worst_slacks(slack_lines(-1.5, 3.0, 0.4, -0.05)) == (-1.5, -0.05)


def test_missing_corner_fails():
    text = slack_lines(10.5, 12.0, 0.30, 0.20).replace("hold_slack fast", "hold_slack typical")
    with pytest.raises(FlowError, match="no hold slack at fast"):
        ctrl_flow.worst_slacks(text)


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        ctrl_flow.worst_slacks(slack_lines(10.5, "nan0", 0.30, 0.20))
    with pytest.raises(FlowError, match="printed twice"):
        ctrl_flow.worst_slacks(slack_lines(10.5, 12.0, 0.30, 0.20) * 2)


def test_untimed_corner_fails():
    with pytest.raises(FlowError, match="no timed setup path"):
        ctrl_flow.worst_slacks(slack_lines(10.5, 1e30, 0.30, 0.20))


def test_empty_timing_log_fails():
    with pytest.raises(FlowError):
        ctrl_flow.worst_slacks("")


# Power

def test_power_known_answer():
    assert ctrl_flow.total_power_uw(case("ctrl_flow_power.log")) == pytest.approx(321.3571, rel=1e-5)


def test_power_without_total_fails():
    text = case("ctrl_flow_power.log").replace("Total  ", "Sum    ")
    with pytest.raises(FlowError, match="total line"):
        ctrl_flow.total_power_uw(text)


def test_power_that_does_not_add_up_fails():
    text = case("ctrl_flow_power.log").replace("3.213571e-04 100.0%", "6.427142e-04 100.0%")
    with pytest.raises(FlowError, match="add up"):
        ctrl_flow.total_power_uw(text)


def test_power_in_other_units_fails():
    text = case("ctrl_flow_power.log").replace("(Watts)", "(mW)")
    with pytest.raises(FlowError, match="watts"):
        ctrl_flow.total_power_uw(text)


def test_annotated_fraction():
    assert ctrl_flow.annotated_fraction(case("ctrl_flow_power.log")) == pytest.approx(36936 / 39308)


def test_missing_annotation_fails():
    text = case("ctrl_flow_power.log").replace("unannotated", "left")
    with pytest.raises(FlowError, match="annotation"):
        ctrl_flow.annotated_fraction(text)


# Flow results

def test_missing_flow_results_fail(tmp_path):
    with pytest.raises(FlowError, match="left no 6_final.odb"):
        ctrl_flow.measure(tmp_path, tmp_path)
