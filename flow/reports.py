"""Slack and routing figures read from the sequencer flow's reports."""

import math
import re
from pathlib import Path

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")
ROUTER_DONE = "Complete detail routing."
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_LINE = re.compile(r"^\s*(violation type:|srcs:|bbox = )")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def corner_slacks(text, source="report"):
    """Worst setup and hold slack (ns) of one corner's OpenSTA report."""
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise ReportError(f"{source}: worst {side} slack is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{source}: worst {side} slack '{value}' is not a number") from None
        # OpenSTA prints INF when no path is constrained
        if not math.isfinite(number):
            raise ReportError(f"{source}: worst {side} slack is {value}, so no path was timed")
        found[side] = number
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"{source}: no worst {side} slack")
    return found["max"], found["min"]


def worst_slacks(paths):
    """Worst setup and hold slack over the corner reports at paths."""
    if not paths:
        raise ReportError("no corner reports")
    setups, holds = [], []
    for path in paths:
        setup, hold = corner_slacks(read(path), str(path))
        setups.append(setup)
        holds.append(hold)
    return min(setups), min(holds)


def route_violations(log_text, drc_text, source="detailed route"):
    """Violations left by the detailed router, from its log and its DRC report, which must agree."""
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise ReportError(f"{source}: the log has no violation count")
    last = log_text.rfind("Number of violations =")
    if log_text.find(ROUTER_DONE, last) < 0:
        raise ReportError(f"{source}: the router did not finish after its last count")
    final = int(counts[-1])
    for line in drc_text.splitlines():
        if line.strip() and not DRC_LINE.match(line):
            raise ReportError(f"{source}: unexpected line in the DRC report: {line.strip()}")
    listed = len(DRC_ENTRY.findall(drc_text))
    if listed != final:
        raise ReportError(f"{source}: the DRC report lists {listed} violations and the log counts {final}")
    return final
