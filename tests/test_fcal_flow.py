"""Readings of the fcal flow's tool output."""

import pytest

from liaison.fcal_flow import FlowError, figures, route_drc


def test_figures_reads_each_name_once():
    text = "Startpoint: x\nsetup_slack_ns 5.1200\nhold_slack_ns -0.0310\n"
    assert figures(text, ["setup_slack_ns", "hold_slack_ns"]) == {
        "setup_slack_ns": 5.12, "hold_slack_ns": -0.031}


def test_figures_fails_on_a_missing_or_repeated_line():
    with pytest.raises(FlowError):
        figures("setup_slack_ns 5.1\n", ["setup_slack_ns", "hold_slack_ns"])
    with pytest.raises(FlowError):
        figures("hold_slack_ns 0.1\nhold_slack_ns 0.2\n", ["hold_slack_ns"])
    with pytest.raises(ValueError):
        figures("hold_slack_ns nan-ish\n", ["hold_slack_ns"])


def test_route_drc_counts_markers(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
                      "violation type: Metal Spacing\n\tsrcs: net3\n")
    assert route_drc(report) == 2
    report.write_text("")
    assert route_drc(report) == 0


def test_route_drc_fails_without_its_report(tmp_path):
    with pytest.raises(FlowError):
        route_drc(tmp_path / "5_route_drc.rpt")
