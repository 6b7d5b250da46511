from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).parent / "cases"
SLOW = CASES / "sequencer_timing_slow.rpt"
FAST = CASES / "sequencer_timing_fast.rpt"
VIOLATED = CASES / "sequencer_timing_violated.rpt"


def test_corner_known_answer():
    assert reports.corner_slacks(SLOW.read_text()) == (8.2303, 0.6441)
    assert reports.corner_slacks(VIOLATED.read_text()) == (-11.651, 0.718)


@pytest.mark.parametrize("order", [[SLOW, FAST], [FAST, SLOW]])
def test_worst_over_corners_either_order(order):
    # setup is worst at the slow corner, hold at the fast one
    assert reports.worst_slacks(order) == (8.2303, 0.1713)


@pytest.mark.parametrize("order", [[VIOLATED, FAST], [FAST, VIOLATED]])
def test_negative_setup_is_worst(order):
    assert reports.worst_slacks(order) == (-11.651, 0.1713)


@pytest.mark.parametrize("name", ["sequencer_timing_cut.rpt", "sequencer_timing_unconstrained.rpt"])
def test_garbled_timing_fails(name):
    with pytest.raises(reports.ReportError):
        reports.worst_slacks([SLOW, CASES / name])


def test_repeated_or_unreadable_slack_fails():
    text = SLOW.read_text()
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(text + "worst slack min 0.9\n")
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(text.replace("8.2303", "8.2.303"))


def test_missing_timing_fails():
    with pytest.raises(reports.ReportError):
        reports.worst_slacks([SLOW, CASES / "no_such_corner.rpt"])
    with pytest.raises(reports.ReportError):
        reports.worst_slacks([])


def test_route_known_answers():
    clean = (CASES / "sequencer_route_clean.log").read_text()
    left = (CASES / "sequencer_route_left.log").read_text()
    listed = (CASES / "sequencer_route_left.rpt").read_text()
    assert reports.route_violations(clean, "") == 0
    assert reports.route_violations(left, listed) == 7


def test_route_disagreement_fails():
    clean = (CASES / "sequencer_route_clean.log").read_text()
    left = (CASES / "sequencer_route_left.log").read_text()
    listed = (CASES / "sequencer_route_left.rpt").read_text()
    with pytest.raises(reports.ReportError):
        reports.route_violations(clean, listed)
    with pytest.raises(reports.ReportError):
        reports.route_violations(left, "")


def test_unfinished_or_garbled_route_fails():
    clean = (CASES / "sequencer_route_clean.log").read_text()
    cut = clean[: clean.index("[INFO DRT-0198]")]
    with pytest.raises(reports.ReportError):
        reports.route_violations(cut, "")
    with pytest.raises(reports.ReportError):
        reports.route_violations("", "")
    with pytest.raises(reports.ReportError):
        reports.route_violations(clean, "Segmentation fault\n")


def test_missing_route_report_fails():
    with pytest.raises(reports.ReportError):
        reports.read(CASES / "no_such_drc.rpt")
