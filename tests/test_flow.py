from pathlib import Path

import pytest

from spodex import flow
from spodex.flow import FlowError

CASES = Path(__file__).parent / "cases"


# route report

def test_drc_counts_each_violation():
    assert flow.read_drc_report(CASES / "flow_drc_three.txt") == 3


def test_drc_empty_report_is_clean():
    assert flow.read_drc_report(CASES / "flow_drc_clean.txt") == 0


def test_drc_garbled_fails():
    with pytest.raises(FlowError, match="unparsed"):
        flow.read_drc_report(CASES / "flow_drc_garbled.txt")


def test_drc_missing_fails():
    with pytest.raises(FlowError, match="no route report"):
        flow.read_drc_report(CASES / "flow_drc_none.txt")


# timing reports

def test_timing_keeps_sign():
    report = flow.read_timing_report(CASES / "flow_timing_slow.txt")
    assert report == {"corner": "slow", "setup_slack_ns": 1.2345, "hold_slack_ns": -0.042}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_corners_in_either_order(order):
    reports = [flow.read_timing_report(CASES / f"flow_timing_{c}.txt") for c in order]
    assert flow.corner_figures(reports) == {
        "setup_slack_slow_ns": 1.2345, "hold_slack_slow_ns": -0.042,
        "setup_slack_fast_ns": 3.501, "hold_slack_fast_ns": 0.0815,
    }


def test_corner_missing_or_twice_fails():
    slow = flow.read_timing_report(CASES / "flow_timing_slow.txt")
    with pytest.raises(FlowError, match="no report for corner fast"):
        flow.corner_figures([slow])
    with pytest.raises(FlowError, match="two reports"):
        flow.corner_figures([slow, slow])


@pytest.mark.parametrize("name, message", [
    ("flow_timing_garbled.txt", "hold_slack_ns is"),
    ("flow_timing_short.txt", "without 'end'"),
    ("flow_timing_untimed.txt", "no path was timed"),
    ("flow_timing_none.txt", "no timing report"),
])
def test_timing_bad_report_fails(name, message):
    with pytest.raises(FlowError, match=message):
        flow.read_timing_report(CASES / name)


# antenna check of the final layout

def test_antennas_known():
    assert flow.read_antenna_report(CASES / "flow_antennas_three.txt") == 3


def test_antennas_clean():
    assert flow.read_antenna_report(CASES / "flow_antennas_clean.txt") == 0


@pytest.mark.parametrize("name, message", [
    ("flow_antennas_garbled.txt", "antenna_nets is 'three'"),
    ("flow_antennas_negative.txt", "antenna_nets is '-3'"),
    ("flow_antennas_short.txt", "without 'end'"),
    ("flow_antennas_none.txt", "no antenna report"),
    ("flow_timing_slow.txt", "holds"),
])
def test_antennas_bad_report_fails(name, message):
    with pytest.raises(FlowError, match=message):
        flow.read_antenna_report(CASES / name)


# derates as the timer wrote them

def test_derate_known():
    assert flow.read_derate(CASES / "flow_derate.txt") == pytest.approx(5.0)


def test_derate_takes_the_smallest_global_one():
    assert flow.read_derate(CASES / "flow_derate_uneven.txt") == pytest.approx(3.0)


def test_derate_swapped_early_late_is_negative():
    assert flow.read_derate(CASES / "flow_derate_swapped.txt") == pytest.approx(-5.0)


def test_derate_missing_or_garbled_fails():
    with pytest.raises(FlowError, match="late net_delay"):
        flow.read_derate(CASES / "flow_derate_no_net_late.txt")
    with pytest.raises(FlowError, match="unparsed"):
        flow.read_derate(CASES / "flow_derate_garbled.txt")
    with pytest.raises(FlowError, match="no SDC"):
        flow.read_derate(CASES / "flow_derate_none.txt")


# cells after synthesis

def test_synth_cells_known():
    assert flow.read_synth_cells(CASES / "flow_synth_stat.txt") == 19271


def test_synth_cells_garbled_or_missing_fails():
    with pytest.raises(FlowError, match="no cell count"):
        flow.read_synth_cells(CASES / "flow_synth_stat_garbled.txt")
    with pytest.raises(FlowError, match="no synthesis statistics"):
        flow.read_synth_cells(CASES / "flow_synth_stat_none.txt")
