# ---------------------------------------------------------------------------
# run_times.py  run-time table of signoff run folders
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


class RunError(ValueError):
    """A run folder without a deck, a log or an analysis time."""


def read_run(folder):
    """Start, end and analysis time of one simulation folder.

    The deck is written when the run starts and the log is closed when it
    ends, so their modification times bound the run.
    """
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise RunError(f"{folder}: no run.sp or run.log")
    found = ANALYSIS.findall(log.read_text(errors="replace"))
    if not found:
        raise RunError(f"{folder}: ngspice printed no analysis time")
    return {"start": deck.stat().st_mtime, "end": log.stat().st_mtime,
            "analysis": float(found[-1])}


def sharing(runs, run):
    """Mean number of simulations in progress over one run's life, itself included."""
    length = run["end"] - run["start"]
    if length <= 0:
        return 1.0
    overlap = sum(max(0.0, min(run["end"], other["end"]) - max(run["start"], other["start"]))
                  for other in runs)
    return overlap / length


def collect(roots):
    runs = []
    for root in roots:
        root = Path(root)
        # a simulation folder holds its deck; other logs are the tools' own
        decks = sorted(root.glob("**/run.sp"))
        if not decks:
            raise RunError(f"{root}: no run folders")
        for deck in decks:
            run = read_run(deck.parent)
            run["name"] = str(deck.parent.relative_to(root))
            runs.append(run)
    return runs


def table(runs):
    lines = [f"{'Run':58s} {'Analysis (s)':>12s} {'Wall (s)':>9s} {'Sharing':>8s}"]
    for run in sorted(runs, key=lambda item: item["name"]):
        lines.append(f"{run['name']:58s} {run['analysis']:12.0f} "
                     f"{run['end'] - run['start']:9.0f} {sharing(runs, run):8.1f}")
    start = min(run["start"] for run in runs)
    end = max(run["end"] for run in runs)
    longest = max(runs, key=lambda item: item["analysis"])
    lines.append(f"total analysis {sum(run['analysis'] for run in runs):.0f} s over {len(runs)} runs")
    lines.append(f"longest run {longest['name']} ({longest['analysis']:.0f} s)")
    lines.append(f"first start to last end {(end - start) / 60:.1f} min")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run-time table of signoff run folders")
    parser.add_argument("roots", nargs="+", help="signoff output folders, e.g. build/signoff/dolstep")
    args = parser.parse_args(argv)
    try:
        print(table(collect(args.roots)))
    except RunError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
