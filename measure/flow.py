"""Figures read from the reports and logs of the stock OpenROAD flow."""
import re

from .wave import DataError

SECTION = re.compile(r"^(max|min)_delay/(setup|hold) group (\S+)$")
ENDPOINT = re.compile(r"^(\S+)(?: \(\S+\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
HEADING = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
DIE = re.compile(r"Die BBox:\s+\(\s*(-?[\d.]+)\s+(-?[\d.]+)\s*\)\s+\(\s*(-?[\d.]+)\s+(-?[\d.]+)\s*\) um")
CELL_TOTAL = re.compile(r"^\s*Total\s+(\d+)\s+[\d.]+$", re.M)
CELL_FILL = re.compile(r"^\s*Fill cell\s+(\d+)\s+[\d.]+$", re.M)


def corner_slacks(text):
    """Worst setup and hold slack (ns) of one corner's report_checks -format end."""
    worst = {"setup": None, "hold": None}
    check = None
    found = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        section = SECTION.match(line)
        if section:
            if check is not None and not found:
                raise DataError(f"line {number}: group before it has no endpoint")
            check, found = section.group(2), False
            continue
        if not line or HEADING.match(line):
            continue
        endpoint = ENDPOINT.match(line)
        if endpoint is None or check is None:
            raise DataError(f"line {number}: unparsed: {line!r}")
        slack = float(endpoint.group(4))
        if (slack < 0) != (endpoint.group(5) == "VIOLATED"):
            raise DataError(f"line {number}: slack and verdict disagree: {line!r}")
        found = True
        if worst[check] is None or slack < worst[check]:
            worst[check] = slack
    if check is not None and not found:
        raise DataError("last group has no endpoint")
    for name, value in worst.items():
        if value is None:
            raise DataError(f"no {name} path in the report")
    return worst


def worst_slacks(reports):
    """Worst setup and hold slack over the corners, from {corner: report text}."""
    if not reports:
        raise DataError("no corner reports")
    slacks = {corner: corner_slacks(text) for corner, text in reports.items()}
    return {check: min(each[check] for each in slacks.values()) for check in ("setup", "hold")}


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise DataError(f"no {what} count in the log")
    return int(counts[-1])


def violations(route_log, drc_report):
    """Detailed-route DRC and antenna violations after the last routing pass."""
    routing = last_count(ROUTE_VIOLATIONS, route_log, "detailed-route violation")
    antenna = last_count(ANTENNA_PINS, route_log, "antenna pin violation")
    # the DRC report is empty when the router ends clean, so it can only raise the count
    routing = max(routing, len(DRC_ENTRY.findall(drc_report)))
    return {"routing_violations": routing, "antenna_violations": antenna, "violations": routing + antenna}


def die_size(floorplan_log):
    """Die width and height in um."""
    found = DIE.findall(floorplan_log)
    if len(found) != 1:
        raise DataError(f"{len(found)} die outlines in the floorplan log")
    left, bottom, right, top = (float(value) for value in found[0])
    return {"die_width_um": right - left, "die_height_um": top - bottom}


def cell_count(report_log):
    """Placed cells apart from fill, from the final cell type report."""
    totals = CELL_TOTAL.findall(report_log)
    fills = CELL_FILL.findall(report_log)
    if len(totals) != 1 or len(fills) > 1:
        raise DataError("no single cell type report in the final log")
    return int(totals[0]) - (int(fills[0]) if fills else 0)
