"""OpenROAD flow reports: violations and worst slack"""

import json
import math
import re
from pathlib import Path


class FlowReportError(Exception):
    """A flow report that is missing, incomplete or garbled."""


# counts that must be zero for a clean routed block
ROUTE_COUNTS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)
FINISH_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
    "finish__flow__errors__count",
)

CHECKS = ("setup", "hold")
SECTION = re.compile(r"^== (\S+) (\S+)$")
UNIT = re.compile(r"^time unit (\S+)$")


def read_metrics(path):
    """Return the metrics of one flow step's JSON file."""
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: metrics are not a JSON object")
    return metrics


def count_violations(metrics, keys):
    """Sum of the named violation counts, each a whole number of at least 0."""
    total = 0
    for key in keys:
        if key not in metrics:
            raise FlowReportError(f"metric {key} is missing")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value < 0 or value != int(value):
            raise FlowReportError(f"metric {key} is not a count: {value!r}")
        total += int(value)
    return total


def parse_corner_slack(text):
    """Worst slack in ns of each (corner, check) section of a corner slack report."""
    lines = text.splitlines()
    if not lines or not UNIT.match(lines[0].strip()):
        raise FlowReportError("report does not begin with its time unit")
    unit = UNIT.match(lines[0].strip()).group(1)
    if unit != "ns":
        raise FlowReportError(f"time unit is {unit}, expected ns")

    # group tables under '== corner check' headings
    slacks = {}
    key = None
    rows = []
    for number, raw in enumerate(lines[1:], start=2):
        line = raw.strip()
        heading = SECTION.match(line)
        if heading:
            _close_section(slacks, key, rows)
            key = (heading.group(1), heading.group(2))
            if key[1] not in CHECKS:
                raise FlowReportError(f"line {number}: unknown check {key[1]!r}")
            if key in slacks:
                raise FlowReportError(f"line {number}: {key[0]} {key[1]} appears twice")
            rows = []
            continue
        if not line or line.startswith("---") or re.fullmatch(r"Group\s+Slack", line):
            continue
        if key is None:
            raise FlowReportError(f"line {number}: text before the first section: {line!r}")
        group, _, number_text = line.rpartition(" ")
        try:
            slack = float(number_text)
        except ValueError:
            raise FlowReportError(f"line {number}: unparsed line {line!r}") from None
        if not group.strip() or not math.isfinite(slack):
            raise FlowReportError(f"line {number}: unparsed line {line!r}")
        rows.append(slack)
    _close_section(slacks, key, rows)
    if not slacks:
        raise FlowReportError("report holds no sections")
    return slacks


def _close_section(slacks, key, rows):
    if key is None:
        return
    if not rows:
        raise FlowReportError(f"section {key[0]} {key[1]} holds no path group")
    slacks[key] = min(rows)


def worst_slack(slacks, check, corners):
    """Least slack of one check over the given corners, each of which must be present."""
    values = []
    for corner in corners:
        if (corner, check) not in slacks:
            raise FlowReportError(f"no {check} slack at corner {corner}")
        values.append(slacks[(corner, check)])
    if not values:
        raise FlowReportError("no corners given")
    return min(values)
