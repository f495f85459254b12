# ---------------------------------------------------------------------------
# test_run_times.py  run-time table on synthetic run folders
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import run_times  # noqa: E402


def make_run(root, name, start, end, analysis):
    folder = root / "spec" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    log = folder / "run.log"
    log.write_text("" if analysis is None else f"Total analysis time (seconds) = {analysis}\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(log, (end, end))


def test_sharing_counts_overlap(tmp_path):
    # a runs 0 to 100 s, b 50 to 250 s: a shares half its life, b a quarter
    make_run(tmp_path, "a/tt", 1000.0, 1100.0, 90.0)
    make_run(tmp_path, "b/tt", 1050.0, 1250.0, 180.0)
    runs = {run["name"]: run for run in run_times.collect([tmp_path])}
    assert run_times.sharing(list(runs.values()), runs["spec/a/tt"]) == pytest.approx(1.5)
    assert run_times.sharing(list(runs.values()), runs["spec/b/tt"]) == pytest.approx(1.25)


@pytest.mark.parametrize("order", [(90.0, 180.0), (180.0, 90.0)])
def test_table_totals_and_longest(tmp_path, order):
    make_run(tmp_path, "a/tt", 1000.0, 1100.0, order[0])
    make_run(tmp_path, "b/tt", 1050.0, 1250.0, order[1])
    text = run_times.table(run_times.collect([tmp_path]))
    longest = "a/tt" if order[0] > order[1] else "b/tt"
    assert "total analysis 270 s over 2 runs" in text
    assert f"longest run spec/{longest} (180 s)" in text
    assert "first start to last end 4.2 min" in text


def test_missing_analysis_time_fails(tmp_path):
    make_run(tmp_path, "a/tt", 1000.0, 1100.0, None)
    with pytest.raises(run_times.RunError):
        run_times.collect([tmp_path])


def test_empty_folder_fails(tmp_path):
    with pytest.raises(run_times.RunError):
        run_times.collect([tmp_path])


def test_tool_logs_without_a_deck_are_not_runs(tmp_path):
    make_run(tmp_path, "a/tt", 1000.0, 1100.0, 90.0)
    (tmp_path / "faults" / "slip").mkdir(parents=True)
    (tmp_path / "faults" / "slip" / "run.log").write_text("signoff log\n")
    assert [run["name"] for run in run_times.collect([tmp_path])] == ["spec/a/tt"]


def test_deck_without_log_fails(tmp_path):
    folder = tmp_path / "spec" / "a" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    with pytest.raises(run_times.RunError):
        run_times.collect([tmp_path])
