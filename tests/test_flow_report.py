# ---------------------------------------------------------------------------
# test_flow_report.py  sequencer flow figures on written reports
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from dolstep import flow_report
from dolstep.flow_report import FlowReportError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------- known answers

def test_route_clean_uses_final_count():
    assert flow_report.route_violations(CASES / "flow_route_clean.json", CASES / "flow_route_clean.rpt") == 0


def test_route_two_violations():
    assert flow_report.route_violations(CASES / "flow_route_two.json", CASES / "flow_route_two.rpt") == 2


def test_klayout_counts_items():
    assert flow_report.klayout_violations(CASES / "flow_drc_clean.lyrdb") == 0
    assert flow_report.klayout_violations(CASES / "flow_drc_two.lyrdb") == 2


def test_corner_slacks():
    assert flow_report.corner_slacks(CASES / "flow_sta_fast.log") == {
        "setup_slack_ns": pytest.approx(123.8812), "hold_slack_ns": pytest.approx(0.1768)}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_corners_in_either_order(order):
    logs = [CASES / f"flow_sta_{corner}.log" for corner in order]
    assert flow_report.worst_slacks(logs) == {
        "setup_slack_ns": pytest.approx(122.2364), "hold_slack_ns": pytest.approx(0.1768)}


def test_negative_slack_is_kept(tmp_path):
    log = tmp_path / "sta.log"
    log.write_text("setup_slack_ns -0.25\nhold_slack_ns 0.3\n")
    slow = (CASES / "flow_sta_slow.log")
    assert flow_report.worst_slacks([slow, log])["setup_slack_ns"] == pytest.approx(-0.25)
    assert flow_report.worst_slacks([log, slow])["setup_slack_ns"] == pytest.approx(-0.25)


def test_command_line():
    completed = subprocess.run(
        [sys.executable, "-m", "dolstep.flow_report",
         "--route-metrics", str(CASES / "flow_route_two.json"),
         "--route-report", str(CASES / "flow_route_two.rpt"),
         "--klayout-report", str(CASES / "flow_drc_two.lyrdb"),
         str(CASES / "flow_sta_slow.log"), str(CASES / "flow_sta_fast.log")],
        cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert "drc_violations = 4" in lines
    assert "setup_slack_ns = 122.2364" in lines
    assert "hold_slack_ns = 0.1768" in lines


# ---------------------------------------------------------------- failures

def test_missing_reports(tmp_path):
    with pytest.raises(FlowReportError, match="no route metrics"):
        flow_report.route_violations(tmp_path / "none.json", CASES / "flow_route_clean.rpt")
    with pytest.raises(FlowReportError, match="no route DRC report"):
        flow_report.route_violations(CASES / "flow_route_clean.json", tmp_path / "none.rpt")
    with pytest.raises(FlowReportError, match="no KLayout DRC report"):
        flow_report.klayout_violations(tmp_path / "none.lyrdb")
    with pytest.raises(FlowReportError, match="no STA log"):
        flow_report.corner_slacks(tmp_path / "none.log")
    with pytest.raises(FlowReportError, match="no corner STA logs"):
        flow_report.worst_slacks([])


def test_route_count_disagrees_with_report():
    with pytest.raises(FlowReportError, match="2 entries against 0"):
        flow_report.route_violations(CASES / "flow_route_clean.json", CASES / "flow_route_two.rpt")


@pytest.mark.parametrize("text, message", [
    ("{\"detailedroute__route__drc_errors\": \"none\"}", "no count"),
    ("{\"other\": 0}", "no count"),
    ("{\"detailedroute__route__drc_errors\": 0", "unreadable metrics"),
])
def test_garbled_route_metrics(tmp_path, text, message):
    metrics = tmp_path / "route.json"
    metrics.write_text(text)
    with pytest.raises(FlowReportError, match=message):
        flow_report.route_violations(metrics, CASES / "flow_route_clean.rpt")


def test_garbled_route_report(tmp_path):
    report = tmp_path / "route.rpt"
    report.write_text("[ERROR DRT-0001] report truncated\n")
    with pytest.raises(FlowReportError, match="no violation entries"):
        flow_report.route_violations(CASES / "flow_route_clean.json", report)


def test_garbled_klayout_report(tmp_path):
    truncated = tmp_path / "truncated.lyrdb"
    truncated.write_text((CASES / "flow_drc_two.lyrdb").read_text()[:400])
    with pytest.raises(FlowReportError, match="unreadable KLayout report"):
        flow_report.klayout_violations(truncated)
    no_items = tmp_path / "no_items.lyrdb"
    no_items.write_text("<report-database><categories/></report-database>")
    with pytest.raises(FlowReportError, match="not a complete"):
        flow_report.klayout_violations(no_items)


@pytest.mark.parametrize("text, message", [
    ("setup_slack_ns 1.0\n", "0 lines of hold_slack_ns"),
    ("setup_slack_ns 1.0\nsetup_slack_ns 2.0\nhold_slack_ns 0.1\n", "2 lines of setup_slack_ns"),
    ("setup_slack_ns nan\nhold_slack_ns 0.1\n", "unreadable setup_slack_ns"),
    ("setup_slack_ns 1e+30\nhold_slack_ns 0.1\n", "no constrained path"),
    ("setup_slack_ns 1.0\nhold_slack_ns -1e+39\n", "no constrained path"),
])
def test_garbled_sta_log(tmp_path, text, message):
    log = tmp_path / "sta.log"
    log.write_text(text)
    with pytest.raises(FlowReportError, match=message):
        flow_report.corner_slacks(log)


def test_command_line_failure_exit(tmp_path):
    completed = subprocess.run(
        [sys.executable, "-m", "dolstep.flow_report",
         "--route-metrics", str(CASES / "flow_route_clean.json"),
         "--route-report", str(CASES / "flow_route_clean.rpt"),
         "--klayout-report", str(tmp_path / "none.lyrdb"),
         str(CASES / "flow_sta_slow.log")],
        cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode != 0
    assert "no KLayout DRC report" in completed.stderr
    assert "drc_violations" not in completed.stdout
