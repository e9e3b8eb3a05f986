# Figures of the stock flow's reports

import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
PHYSICAL_CELLS = ("Fill cell", "Tap cell")


class ReportError(Exception):
    """A report is missing, or lacks the section that a figure needs."""


def read_text(path):
    """Return a report's text, or fail when it is missing."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(path):
    """Return the detailed router's final violation count from its metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"{path} has no final route violation count")
    return count


def drc_violations(path):
    """Return the number of items in a KLayout DRC report database."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is not a report database: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise ReportError(f"{path} lacks the categories or items of a report database")
    return len(items.findall("item"))


def cell_count(path):
    """Return the placed cells of the final cell type report, less fill and tap cells.

    The rows must add up to the report's total, so a cut or garbled table fails.
    """
    lines = read_text(path).splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise ReportError(f"{path} has no cell type report")
    counts, total = {}, None
    for line in lines[starts[-1] + 1:]:
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+[\d.]+\s*$", line)
        if not match:
            break
        if match.group(1) == "Total":
            total = int(match.group(2))
            break
        counts[match.group(1)] = int(match.group(2))
    if total is None or not counts or sum(counts.values()) != total:
        raise ReportError(f"{path} has a cell type report without a matching total")
    return total - sum(counts.get(name, 0) for name in PHYSICAL_CELLS)


def slacks(path, corner):
    """Return the worst setup and hold slack, in ns, that the timing script printed at a corner."""
    text = read_text(path)
    if not re.search(rf"^corner {corner}$", text, re.MULTILINE):
        raise ReportError(f"{path} is not a timing report of the {corner} corner")
    figures = []
    for check in ("setup_slack", "hold_slack"):
        match = re.search(rf"^{check} (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$", text, re.MULTILINE)
        if not match:
            raise ReportError(f"{path} has no {check}")
        figures.append(float(match.group(1)))
    return tuple(figures)


def figures(reports, logs):
    """Return every figure of the flow as (name, value) pairs."""
    reports, logs = Path(reports), Path(logs)
    result = [("route_violations", route_violations(logs / "5_2_route.json")),
              ("drc_violations", drc_violations(reports / "6_drc.lyrdb"))]
    for corner in CORNERS:
        setup, hold = slacks(reports / f"sta_{corner}.rpt", corner)
        result += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
    result.append(("cell_count", cell_count(logs / "6_report.log")))
    return result


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m measure.flow REPORTS LOGS", file=sys.stderr)
        return 2
    print(f"reading the flow's reports in {arguments[0]}")
    try:
        result = figures(*arguments)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
