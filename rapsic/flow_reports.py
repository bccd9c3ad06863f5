"""Figures from the logic flow's reports"""

import json
import re
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN = "rapsic_logic"
PLATFORM = "sky130hd"

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.(\d+))?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$", re.MULTILINE)
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$", re.MULTILINE)
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$")


class ReportError(Exception):
    """A flow report that is missing, incomplete or unreadable."""


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def path_slacks(text):
    """Slack of every path in a report_checks text, as (corner, 'setup' or 'hold', ns)."""
    blocks = re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]
    if not blocks:
        raise ReportError("no timing path in the corner report")

    paths = []
    for block in blocks:
        kind, corner, slack = PATH_TYPE.search(block), CORNER_LINE.search(block), SLACK_LINE.search(block)
        if not (kind and corner and slack):
            first = block.splitlines()[0] if block.strip() else "an empty path"
            raise ReportError(f"path from {first} lacks its type, corner or slack")

        value, violated = float(slack.group(1)), slack.group(3) == "VIOLATED"
        if (value < 0 and not violated) or (value > 0 and violated):
            raise ReportError(f"slack {slack.group(1)} is marked {slack.group(3)}")

        # Keep a violation that rounds to zero below zero, half a printed digit down
        if violated and value == 0:
            value = -0.5 * 10.0 ** -len(slack.group(2) or "")
        paths.append((corner.group(1), "setup" if kind.group(1) == "max" else "hold", value))
    return paths


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, each of which must have both."""
    worst = {}
    for corner, check, value in path_slacks(text):
        if corner not in corners:
            raise ReportError(f"unexpected corner {corner}")
        key = (corner, check)
        worst[key] = min(value, worst.get(key, value))

    missing = [f"{check} at {corner}" for corner in corners for check in ("setup", "hold") if (corner, check) not in worst]
    if missing:
        raise ReportError("no path for " + ", ".join(missing))

    setup = min(worst[(corner, "setup")] for corner in corners)
    hold = min(worst[(corner, "hold")] for corner in corners)
    return setup, hold, worst


def corner_power(text, corners=CORNERS):
    """Total power in watts at each corner, from the report_power part of the final report."""
    start = text.find("report_power")
    if start < 0:
        raise ReportError("the final report has no report_power section")

    totals, corner = {}, None
    for line in text[start:].splitlines():
        named = re.match(r"^Corner: (\S+)\s*$", line)
        if named:
            corner = named.group(1)
            continue
        if line.startswith("Total") and corner is not None:
            match = POWER_TOTAL.match(line)
            if not match:
                raise ReportError(f"unreadable power total at {corner}: {line.strip()}")
            totals[corner] = float(match.group(4))
            corner = None

    missing = [corner for corner in corners if corner not in totals]
    if missing:
        raise ReportError("no power total at " + ", ".join(missing))
    return {corner: totals[corner] for corner in corners}


def metrics(text, keys):
    """Numbers under the given keys of a flow metrics file."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable metrics: {error}") from None

    values = {}
    for key in keys:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"metrics lack a number under {key}")
        values[key] = value
    return values


def route_violations(text):
    """Detailed-route DRC violations plus nets that break the antenna rule."""
    found = metrics(text, ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"))
    counts = [found[key] for key in found]
    if any(count < 0 or count != int(count) for count in counts):
        raise ReportError(f"violation counts are not counts: {counts}")
    return int(sum(counts))


def flow_figures(work):
    """Every figure of one flow run in the folder that the flow script worked in."""
    tail = Path(PLATFORM) / DESIGN / "base"
    logs, reports = Path(work) / "logs" / tail, Path(work) / "reports" / tail

    setup, hold, _ = worst_slacks(read_report(reports / "6_corners.rpt"))
    power = corner_power(read_report(reports / "6_finish.rpt"))
    design = metrics(
        read_report(logs / "6_report.json"),
        ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell", "finish__design__core__area"),
    )

    return {
        "violations": route_violations(read_report(logs / "5_2_route.json")),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "cell_count": int(design["finish__design__instance__count__stdcell"]),
        "cell_area_um2": design["finish__design__instance__area__stdcell"],
        "core_area_um2": design["finish__design__core__area"],
        "power_uw": max(power.values()) * 1e6,
    }
