# ---------------------------------------------------------------------------
# flow_report.py  sequencer figures from the stock flow's reports
# ---------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROUTE_METRIC = "detailedroute__route__drc_errors"
NUMBER       = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# An unconstrained design reports its worst slack as about 1e30 s.
SLACK_LIMIT_NS = 1e6


class FlowReportError(ValueError):
    pass


# ---------------------------------------------------------------- DRC

def route_violations(metrics_path, report_path):
    """Violations left by the detailed router.

    The count comes from the route step's metrics and must agree with the
    entries of its DRC report, which is empty when the routing is clean.
    """
    metrics_path, report_path = Path(metrics_path), Path(report_path)
    if not metrics_path.is_file():
        raise FlowReportError(f"{metrics_path}: no route metrics")
    if not report_path.is_file():
        raise FlowReportError(f"{report_path}: no route DRC report")
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{metrics_path}: unreadable metrics: {error}") from None
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowReportError(f"{metrics_path}: no count under {ROUTE_METRIC}")

    text = report_path.read_text()
    entries = len(re.findall(r"^\s*violation type:", text, flags=re.M))
    if text.strip() and entries == 0:
        raise FlowReportError(f"{report_path}: no violation entries in a report that is not empty")
    if entries != count:
        raise FlowReportError(f"{report_path}: {entries} entries against {count} in the metrics")
    return count


def klayout_violations(path):
    """Items of a KLayout report database."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no KLayout DRC report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{path}: unreadable KLayout report: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise FlowReportError(f"{path}: not a complete KLayout report database")
    return len(root.find("items").findall("item"))


# ---------------------------------------------------------------- timing

def corner_slacks(path):
    """Worst setup and hold slack (ns) from one corner's STA log."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no STA log")
    text = path.read_text()
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        lines = re.findall(rf"^{name}\s+(\S+)\s*$", text, flags=re.M)
        if len(lines) != 1:
            raise FlowReportError(f"{path}: {len(lines)} lines of {name}, expected one")
        if not re.fullmatch(NUMBER, lines[0]):
            raise FlowReportError(f"{path}: unreadable {name} '{lines[0]}'")
        value = float(lines[0])
        if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
            raise FlowReportError(f"{path}: {name} {lines[0]} means no constrained path")
        slacks[name] = value
    return slacks


def worst_slacks(logs):
    if not logs:
        raise FlowReportError("no corner STA logs")
    corners = [corner_slacks(log) for log in logs]
    return {name: min(corner[name] for corner in corners) for name in ("setup_slack_ns", "hold_slack_ns")}


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the sequencer's flow figures.")
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--route-report", required=True)
    parser.add_argument("--klayout-report", required=True)
    parser.add_argument("sta_logs", nargs="+", help="one STA log for each corner")
    arguments = parser.parse_args(argv)

    try:
        route = route_violations(arguments.route_metrics, arguments.route_report)
        klayout = klayout_violations(arguments.klayout_report)
        slacks = worst_slacks(arguments.sta_logs)
    except (FlowReportError, OSError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"route violations {route}, KLayout violations {klayout}")
    print(f"drc_violations = {route + klayout}")
    print(f"setup_slack_ns = {slacks['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slacks['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
