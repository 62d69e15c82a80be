from pathlib import Path

import pytest

from benches.flow import FlowError, antenna_violations, drc_violations, read_text, worst_slack

CASES = Path(__file__).parent / "cases"


def case(name):
    return read_text(CASES / name)


def test_worst_slack_known_answer():
    assert worst_slack(case("setup_met.rpt")) == pytest.approx(3.128)


def test_negative_slack_keeps_its_sign():
    assert worst_slack(case("setup_violated.rpt")) == pytest.approx(-1.143)


@pytest.mark.parametrize("name", ["hold_worse_first.rpt", "hold_worse_last.rpt"])
def test_worst_of_unequal_slacks(name):
    assert worst_slack(case(name)) == pytest.approx(-0.013)


@pytest.mark.parametrize("name", ["setup_garbled.rpt", "setup_truncated.rpt"])
def test_unreadable_slack_fails(name):
    with pytest.raises(FlowError):
        worst_slack(case(name))


def test_no_paths_fails():
    with pytest.raises(FlowError):
        worst_slack("No paths found.\n")


def test_slack_against_its_verdict_fails():
    with pytest.raises(FlowError):
        worst_slack("            0.500   slack (VIOLATED)\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        read_text(tmp_path / "5_route_drc.rpt")


def test_drc_count():
    assert drc_violations(case("drc_two.rpt"), case("route_two.log")) == 2


def test_empty_drc_report_with_clean_log():
    assert drc_violations("", case("route_clean.log")) == 0


def test_drc_report_disagreeing_with_log_fails():
    with pytest.raises(FlowError):
        drc_violations(case("drc_two.rpt"), case("route_clean.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        drc_violations(case("drc_garbled.rpt"), case("route_clean.log"))


def test_drc_without_route_log_count_fails():
    with pytest.raises(FlowError):
        drc_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_counts():
    assert antenna_violations(case("timing_slow.log")) == (2, 3)


def test_missing_antenna_count_fails():
    with pytest.raises(FlowError):
        antenna_violations("[INFO RCX-0443] 231 nets finished\n")
