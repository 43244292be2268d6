from pathlib import Path

import pytest

from choral import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return flow.read_report(CASES / name)


# ROUTING

def test_clean_route_has_no_violations():
    assert flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 0


def test_route_counts_the_last_pass():
    text = case("flow_route_violations.log")
    assert "Number of violations = 66." in text
    assert flow.route_violations(text, case("flow_route_violations_drc.rpt")) == 3


def test_route_log_and_report_must_agree():
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_violations(case("flow_route_violations.log"), case("flow_route_drc.rpt"))


def test_unfinished_route_fails():
    text = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(text, "")


def test_garbled_violation_count_fails():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(flow.FlowError, match="whole number"):
        flow.route_violations(text, "")


# SLACK

def test_hold_is_worst_at_both_corners():
    assert flow.worst_slack_ns(case("flow_checks_slow.rpt")) == pytest.approx(0.6396)
    assert flow.worst_slack_ns(case("flow_checks_fast.rpt")) == pytest.approx(0.1561)


def test_setup_worse_than_hold_is_picked():
    assert flow.worst_slack_ns(case("flow_checks_setup_worse.rpt")) == pytest.approx(0.2170)


def test_negative_slack_stays_negative():
    assert flow.worst_slack_ns(case("flow_checks_negative.rpt")) == pytest.approx(-1.25)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.worst_slack_ns(case("flow_checks_garbled.rpt"))


def test_repeated_slack_fails():
    text = case("flow_checks_slow.rpt")
    with pytest.raises(flow.FlowError, match="2 times"):
        flow.worst_slack_ns(text + "worst slack min 5.0000\n")


def test_missing_hold_slack_fails():
    text = "\n".join(line for line in case("flow_checks_fast.rpt").splitlines()
                     if not line.startswith("worst slack min"))
    with pytest.raises(flow.FlowError, match="no hold slack"):
        flow.worst_slack_ns(text)


@pytest.mark.parametrize("value", ["INF", "1e+30", "nan"])
def test_slack_of_unconstrained_design_fails(value):
    text = case("flow_checks_slow.rpt").replace("worst slack max 98.6595", f"worst slack max {value}")
    with pytest.raises(flow.FlowError):
        flow.worst_slack_ns(text)


# DERATE

def test_derate_read_back():
    assert flow.derate_pct(case("flow_applied.sdc")) == pytest.approx(5.0)


def test_least_derate_of_cells_and_nets():
    assert flow.derate_pct(case("flow_applied_typed.sdc")) == pytest.approx(3.0)


def test_missing_late_derate_fails():
    with pytest.raises(flow.FlowError, match="no late derate"):
        flow.derate_pct(case("flow_applied_no_late.sdc"))


def test_garbled_derate_fails():
    text = case("flow_applied.sdc").replace("-late 1.0500", "-late 1.O500")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.derate_pct(text)


# POWER AND LIBRARIES

def test_supply_current():
    assert flow.supply_ua(case("flow_power.rpt")) == pytest.approx(3.8835e-6 / 1.8 * 1e6)


def test_garbled_power_fails():
    text = case("flow_power.rpt").replace("3.8835e-06 100.0%", "3.88-35e06 100.0%")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.supply_ua(text)


def test_corner_libraries():
    libraries = flow.corner_libraries(case("flow_report.log"))
    assert libraries["slow"].endswith("sky130_fd_sc_hd__ss_n40C_1v60.lib")
    assert libraries["fast"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")


def test_missing_corner_fails():
    text = "\n".join(line for line in case("flow_report.log").splitlines() if "-corner fast" not in line)
    with pytest.raises(flow.FlowError, match="corners"):
        flow.corner_libraries(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no report"):
        flow.read_report(tmp_path / "checks.rpt")


def test_report_command_fails_on_a_missing_run(tmp_path, capsys):
    assert flow.main(["report", str(tmp_path)]) == 1
    assert "no report" in capsys.readouterr().err
