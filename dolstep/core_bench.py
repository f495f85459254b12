# ---------------------------------------------------------------------------
# core_bench.py  whole-core run with block fit and model tracking
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

import subprocess

from . import fit, measure, model
from .post import cpu_seconds, differential, integration_times, modulator_figures
from .records import RecordError, read_wrdata, sample
from .spice import SpiceError, environment, expand, run

ROOT = Path(__file__).resolve().parent.parent
DECK_FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")


# ---------------------------------------------------------------- transistors
def core_run(deck, folder, reset_cycles, cycles, vdd):
    """Run the whole-core deck and take the modulator figures from its record."""
    body = expand(ROOT / deck, ROOT)
    log = run(folder, body, title=f"{Path(deck).stem}: whole core", name="run")
    record = read_wrdata(folder / "record.txt")

    # figures the deck prints itself (power), then those of its record
    figures = {}
    for line in log.splitlines():
        found = DECK_FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    if "power_mw" not in figures:
        raise RecordError(f"{folder / 'run.log'}: the deck printed no power_mw")
    figures.update(modulator_figures(record, reset_cycles, cycles, vdd))
    figures["cpu_s"] = cpu_seconds(folder / "run.log")
    return record, figures


def sampled_transistor_run(record, reset_cycles, cycles, vdd):
    """Bits, mean input and sampled v1 of every integration of the record."""
    times = integration_times(reset_cycles, cycles)
    bits = measure.bits_from_levels(sample(record, "v(xdut.y)", times["bit"]), vdd / 2)
    vin = float(np.mean(differential(record, "v(vinp)", "v(vinn)", times["vin"])))
    v1 = differential(record, "v(xdut.vo1p)", "v(xdut.vo1n)", times["v1_after"])
    return bits, vin, v1


# ---------------------------------------------------------------- model
def fit_blocks(folder):
    """Block decks of this corner, then the model parameters fitted from them."""
    results = folder / "blocks.json"
    run_blocks = subprocess.run([sys.executable, "-m", "dolstep.blocks", "--out", str(results)], cwd=ROOT)
    if run_blocks.returncode != 0 or not results.is_file():
        raise SpiceError(f"block decks failed (exit {run_blocks.returncode})")
    params = folder / "model.params"
    fitted = fit.fit(results)
    fit.write_params(fitted, params, source=results.name)
    for line in fit.figure_lines(fit.read_params(params)):
        print(line, flush=True)
    return params


def track(params, record, reset_cycles, cycles, vdd, work):
    """rms of model v1 against the transistors' v1, the model replaying their bits."""
    bits, vin, v1 = sampled_transistor_run(record, reset_cycles, cycles, vdd)
    trace = model.replay(params, bits[:cycles], vin, reset_cycles, work)
    if len(trace["v1"]) != cycles:
        raise RecordError(f"model gave {len(trace['v1'])} integrations, expected {cycles}")
    figures = {
        "track_rms_mv": measure.rms(np.asarray(trace["v1"]) - v1) * 1e3,
        "model_missed_done1": int(cycles - np.count_nonzero(trace["done1"])),
        "model_disagreements": trace["disagreements"],
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="whole-core deck, block fit and model tracking")
    parser.add_argument("--deck", required=True)
    parser.add_argument("--reset-cycles", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    args = parser.parse_args(argv)

    try:
        _, _, folder = environment()
        vdd = float(os.environ["SIGNOFF_VDD"])

        # blocks first, in the same slot as the whole core
        params = fit_blocks(folder)

        record, figures = core_run(args.deck, folder / "core", args.reset_cycles, args.cycles, vdd)
        figures.update(track(params, record, args.reset_cycles, args.cycles, vdd, folder / "model"))
    except (SpiceError, RecordError, fit.FitError, model.ModelError, KeyError, ValueError) as error:
        print(f"core_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
