import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Routing

def test_clean_route():
    assert flow.route_violations(case("route_clean.log")) == 0
    assert flow.violations_left(case("route_clean.log"), "") == 0


def test_violations_left_are_the_last_count():
    assert flow.route_violations(case("route_left.log")) == 39


def test_drc_report_count():
    assert flow.drc_report_count(case("drc_three.rpt")) == 3


def test_log_and_report_must_agree():
    with pytest.raises(flow.ReportError):
        flow.violations_left(case("route_left.log"), case("drc_three.rpt"))
    with pytest.raises(flow.ReportError):
        flow.violations_left(case("route_clean.log"), case("drc_three.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations(case("route_unfinished.log"))


def test_route_log_without_count_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0194] Start detail routing.\n")


def test_garbled_drc_report_fails():
    with pytest.raises(flow.ReportError):
        flow.drc_report_count(case("drc_garbled.rpt"))


# Timing

def test_corner_slacks():
    slow = flow.corner_slacks(case("sta_slow.log"), "slow")
    assert slow == pytest.approx({"setup_slack_ns": 0.4048, "hold_slack_ns": 0.3038})


def test_worst_of_two_corners():
    slow = flow.corner_slacks(case("sta_slow.log"), "slow")
    fast = flow.corner_slacks(case("sta_fast.log"), "fast")
    expected = {"setup_slack_ns": 0.4048, "hold_slack_ns": 0.0963}
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == pytest.approx(expected)
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == pytest.approx(expected)


def test_worst_of_two_corners_swapped():
    slow = {"setup_slack_ns": 0.8, "hold_slack_ns": -0.02}
    fast = {"setup_slack_ns": -0.3, "hold_slack_ns": 0.15}
    expected = {"setup_slack_ns": -0.3, "hold_slack_ns": -0.02}
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == pytest.approx(expected)
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == pytest.approx(expected)


def test_missing_corner_fails():
    slow = flow.corner_slacks(case("sta_slow.log"), "slow")
    with pytest.raises(flow.ReportError):
        flow.worst_slacks({"slow": slow})


def test_log_of_the_other_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(case("sta_slow.log"), "fast")


@pytest.mark.parametrize("name", ["sta_cut.log", "sta_garbled.log", "sta_untimed.log", "sta_unconstrained.log"])
def test_broken_timing_log_fails(name):
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(case(name), "slow")


def test_dummy_loads_may_lack_parasitics():
    assert flow.unannotated(case("sta_slow.log")) == ["clkload0/Y", "clkload1/Y"]


def test_loaded_net_without_parasitics_fails():
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(case("sta_unannotated.log"), "slow")


def test_empty_timing_log_fails():
    with pytest.raises(flow.ReportError):
        flow.corner_slacks("", "slow")


# Size and CPU

def test_design_size():
    assert flow.design_size(case("final_metrics.json")) == {"cells": 494, "area_um2": pytest.approx(5699.03)}


def test_design_size_missing_fails():
    with pytest.raises(flow.ReportError):
        flow.design_size('{"finish__design__instance__count": 494}')
    with pytest.raises(flow.ReportError):
        flow.design_size(case("final_metrics.json")[:200])


def test_cpu_seconds():
    assert flow.cpu_seconds(case("flow.time")) == pytest.approx(93.78 + 13.46)
    with pytest.raises(flow.ReportError):
        flow.cpu_seconds("\tUser time (seconds): 93.78\n")
