"""Routing violations and slack of the logic from the reports of its OpenROAD flow."""

import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")

VIOLATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


class ReportError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(drc_report, route_log):
    """Violations left by the detailed router, counted in its report and checked against its log."""
    report = _read(drc_report)
    log = _read(route_log)
    if ROUTE_DONE not in log:
        raise ReportError(f"{route_log} has no end of detailed routing")
    counts = VIOLATION_COUNT.findall(log)
    if not counts:
        raise ReportError(f"{route_log} gives no count of routing violations")

    listed = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    stray = [line for line in report.splitlines()
             if line.strip() and not line.startswith(("violation type:", "\t", " "))]
    if stray:
        raise ReportError(f"{drc_report}: unexpected line {stray[0]!r}")
    if listed != int(counts[-1]):
        raise ReportError(f"{drc_report} lists {listed} violations, the router's last count is {counts[-1]}")
    return listed


def corner_slack(sta_log, corner):
    """Worst setup and hold slack in ns of one corner's timing session."""
    text = _read(sta_log)
    lines = text.splitlines()
    if f"corner {corner}" not in lines:
        raise ReportError(f"{sta_log} is not the report of corner {corner}")

    # Constraints
    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise ReportError(f"{sta_log} has no check_setup section") from None
    warnings = [line for line in lines[begin + 1:end] if line.strip()]
    if end < begin or warnings:
        raise ReportError(f"{sta_log}: the constraints are incomplete: {' / '.join(warnings[:3])}")

    # Worst slack
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise ReportError(f"{sta_log} gives the worst {side} slack twice")
        try:
            found[side] = float(value)
        except ValueError:
            raise ReportError(f"{sta_log}: worst {side} slack {value!r} is not a number") from None
        if not math.isfinite(found[side]):
            raise ReportError(f"{sta_log}: worst {side} slack is {value}, so no path is timed")
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"{sta_log} gives no worst {side} slack")
    return found["max"], found["min"]


def figures(drc_report, route_log, sta_logs):
    """Figures of the flow bench; sta_logs maps each corner to its timing log."""
    missing = [corner for corner in CORNERS if corner not in sta_logs]
    if missing:
        raise ReportError(f"no timing report of corner {', '.join(missing)}")

    result = {"violations": route_violations(drc_report, route_log)}
    slack = {corner: corner_slack(sta_logs[corner], corner) for corner in CORNERS}
    result["setup_slack_ns"] = min(setup for setup, _ in slack.values())
    result["hold_slack_ns"] = min(hold for _, hold in slack.values())
    for corner, (setup, hold) in slack.items():
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    return result
