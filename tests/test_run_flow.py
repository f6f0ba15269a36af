"""Tests of flow/run_flow.py: the route log's violation count and the timing report's figures."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run_flow as rf  # noqa: E402

CASES = Path(__file__).parent / "cases"
REPORT = (CASES / "flow_report_known.log").read_text()
ROUTE = (CASES / "flow_route_known.log").read_text()


def test_route_violations_are_the_last_iteration():
    assert rf.route_violations(ROUTE) == 2
    assert rf.route_violations("[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_without_a_count_or_with_a_garbled_one_fails():
    with pytest.raises(rf.FlowError, match="no violation count"):
        rf.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(rf.FlowError, match="not a number"):
        rf.route_violations("Number of violations = many\n")
    with pytest.raises(rf.FlowError, match="not a count"):
        rf.route_violations("Number of violations = 2.5\n")


def test_slacks_are_the_worst_over_paths_and_corners():
    setup, hold = rf.worst_slacks(REPORT)
    assert setup == pytest.approx(2.5)
    assert hold == pytest.approx(-0.04)


def test_slacks_pick_the_worst_corner_in_both_orders():
    swapped = REPORT.replace("2.5000", "X").replace("6.7767", "2.5000").replace("X", "6.7767")
    assert rf.worst_slacks(swapped)[0] == pytest.approx(2.5)
    swapped = REPORT.replace("0.2302", "X").replace("-0.0400", "0.2302").replace("X", "-0.0400")
    assert rf.worst_slacks(swapped)[1] == pytest.approx(-0.04)


def test_missing_section_or_garbled_slack_fails():
    with pytest.raises(rf.FlowError, match="no fast hold section"):
        rf.worst_slacks(REPORT.split("== fast hold")[0])
    with pytest.raises(rf.FlowError, match="not a number"):
        rf.worst_slacks(REPORT.replace("6.7767", "6.77.67"))
    with pytest.raises(rf.FlowError, match="0 slacks"):
        rf.worst_slacks(REPORT.replace("0.2302   slack (MET)", "No paths found."))


def test_paths_of_the_wrong_corner_fail():
    with pytest.raises(rf.FlowError, match="corners"):
        rf.worst_slacks(REPORT.replace("Corner: fast", "Corner: slow"))


def test_antennas_read_the_net_count():
    assert rf.antenna_violations(REPORT) == 3
    with pytest.raises(rf.FlowError, match="no antennas section"):
        rf.antenna_violations(REPORT.split("== antennas")[0])
    with pytest.raises(rf.FlowError, match="0 net counts"):
        rf.antenna_violations(REPORT.replace("Found 3 net violations", "Found net violations"))
