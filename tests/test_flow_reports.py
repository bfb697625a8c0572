from pathlib import Path

import pytest

from tools.flow import flow_reports
from tools.flow.flow_reports import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def sta_log(folder, corner, setup, hold):
    path = folder / f"sta_{corner}.log"
    path.write_text(f"corner {corner}\ncheck_setup begin\ncheck_setup end\n"
                    f"worst slack max {setup}\nworst slack min {hold}\n")
    return path


# Routing violations

def test_clean_route_has_no_violation():
    assert flow_reports.route_violations(CASES / "route_drc_clean.rpt", CASES / "route_clean.log") == 0


def test_violations_are_counted_in_the_report():
    assert flow_reports.route_violations(CASES / "route_drc_12.rpt", CASES / "route_12.log") == 12


def test_report_and_log_that_disagree_fail():
    with pytest.raises(ReportError, match="lists 0 violations"):
        flow_reports.route_violations(CASES / "route_drc_clean.rpt", CASES / "route_12.log")
    with pytest.raises(ReportError, match="lists 12 violations"):
        flow_reports.route_violations(CASES / "route_drc_12.rpt", CASES / "route_clean.log")


def test_unfinished_route_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text((CASES / "route_clean.log").read_text().replace("[INFO DRT-0198] Complete detail routing.", ""))
    with pytest.raises(ReportError, match="no end of detailed routing"):
        flow_reports.route_violations(CASES / "route_drc_clean.rpt", log)


def test_missing_or_garbled_drc_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        flow_reports.route_violations(tmp_path / "none.rpt", CASES / "route_clean.log")
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text("Metal Spacing on met1 at (1, 2)\n")
    with pytest.raises(ReportError, match="unexpected line"):
        flow_reports.route_violations(garbled, CASES / "route_clean.log")


# Slack

def test_slack_of_each_corner():
    assert flow_reports.corner_slack(CASES / "sta_slow.log", "slow") == (0.7331, 0.4588)
    assert flow_reports.corner_slack(CASES / "sta_fast.log", "fast") == (1.5524, 0.2161)


def test_negative_slack_keeps_its_sign(tmp_path):
    assert flow_reports.corner_slack(sta_log(tmp_path, "slow", "-0.1250", "0.0300"), "slow") == (-0.125, 0.03)


def test_worst_of_the_corners_in_both_orders(tmp_path):
    figures = flow_reports.figures(CASES / "route_drc_clean.rpt", CASES / "route_clean.log",
                                   {"slow": CASES / "sta_slow.log", "fast": CASES / "sta_fast.log"})
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == 0.7331
    assert figures["hold_slack_ns"] == 0.2161

    slow = sta_log(tmp_path, "slow", "2.0000", "-0.0500")
    fast = sta_log(tmp_path, "fast", "-1.0000", "0.4000")
    figures = flow_reports.figures(CASES / "route_drc_clean.rpt", CASES / "route_clean.log",
                                   {"slow": slow, "fast": fast})
    assert figures["setup_slack_ns"] == -1.0
    assert figures["hold_slack_ns"] == -0.05
    assert figures["setup_slack_slow_ns"] == 2.0
    assert figures["hold_slack_fast_ns"] == 0.4


def test_incomplete_constraints_fail():
    with pytest.raises(ReportError, match="constraints are incomplete"):
        flow_reports.corner_slack(CASES / "sta_slow_unconstrained.log", "slow")


def test_report_of_another_corner_fails():
    with pytest.raises(ReportError, match="not the report of corner fast"):
        flow_reports.corner_slack(CASES / "sta_slow.log", "fast")


@pytest.mark.parametrize("setup, hold, message", [
    ("abc", "0.1", "not a number"),
    ("INF", "0.1", "no path is timed"),
    ("0.5", None, "no worst min slack"),
])
def test_garbled_slack_fails(tmp_path, setup, hold, message):
    path = tmp_path / "sta_slow.log"
    text = f"corner slow\ncheck_setup begin\ncheck_setup end\nworst slack max {setup}\n"
    if hold is not None:
        text += f"worst slack min {hold}\n"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        flow_reports.corner_slack(path, "slow")


def test_truncated_or_missing_timing_log_fails(tmp_path):
    truncated = tmp_path / "sta_slow.log"
    truncated.write_text("\n".join((CASES / "sta_slow.log").read_text().splitlines()[:6]) + "\n")
    with pytest.raises(ReportError):
        flow_reports.corner_slack(truncated, "slow")
    with pytest.raises(ReportError, match="missing"):
        flow_reports.corner_slack(tmp_path / "none.log", "slow")
    with pytest.raises(ReportError, match="no timing report of corner fast"):
        flow_reports.figures(CASES / "route_drc_clean.rpt", CASES / "route_clean.log",
                             {"slow": CASES / "sta_slow.log"})
