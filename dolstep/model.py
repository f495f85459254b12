# ---------------------------------------------------------------------------
# model.py  Icarus runs of the model, SNDR and sweep
# ---------------------------------------------------------------------------
import argparse
import csv
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import fit, sndr
from .records import RecordError

ROOT        = Path(__file__).resolve().parent.parent
MODEL       = ROOT / "logic" / "dolstep_model.sv"
BENCH       = ROOT / "logic" / "tb" / "model_sine_tb.sv"
SETTLE      = 64          # cycles from the reset release to the record
MIN_SAMPLES = 2 ** 14
SWEEP_DBFS  = (-80, -60, -40, -30, -20, -12, -6, -3, -2, -1, 0)


class ModelError(RuntimeError):
    """Icarus failed, or the model stopped on its parameters."""


# ---------------------------------------------------------------- Icarus

def compile_model(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "model_sine_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(BENCH)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, params, bits_path, amplitude, tone_cycles, samples,
             seed=1, offset=0.0, settle=SETTLE, trace=None):
    """One vvp run of the sine testbench. Returns the bits and the CPU seconds."""
    arguments = ["vvp", "-n", str(image),
                 f"+model_params={params}", f"+model_seed={seed}",
                 f"+amplitude_v={amplitude:.12g}", f"+offset_v={offset:.12g}",
                 f"+tone_cycles={tone_cycles}", f"+samples={samples}",
                 f"+settle={settle}", f"+bits={bits_path}"]
    if trace is not None:
        arguments.append(f"+model_trace={trace}")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(arguments, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # vvp exits 0 after $finish; $fatal and a missing $finish are failures
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log or "$finish called" not in log:
        raise ModelError(f"vvp failed (exit {result.returncode}):\n{log}")
    bits = sndr.read_bits(bits_path)
    if bits.size != samples:
        raise ModelError(f"{bits_path}: {bits.size} bits, expected {samples}")
    return bits, cpu


def run_point(image, params, work, dbfs, samples, seed, tag="run", trace=None):
    cycles = sndr.coherent_cycles(samples)
    bits_path = Path(work) / f"bits_{tag}.txt"
    bits, cpu = simulate(image, params, bits_path, sndr.amplitude_v(dbfs), cycles, samples,
                         seed=seed, trace=trace)
    return {"amplitude_dbfs": dbfs, "sndr_db": sndr.sndr_db(bits, cycles),
            "tone_hz": cycles * sndr.SAMPLE_RATE / samples, "cpu_s": cpu}


REPLAY_BENCH = ROOT / "logic" / "tb" / "model_replay_tb.sv"


def read_trace(path):
    """Per-integration lines of a model trace: v1, v2, y, comparisons and DONE."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no model trace")
    trace = {"v1": [], "v2": [], "y": [], "comparisons1": [], "done1": [], "comparisons2": [], "done2": []}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) < 8:
            raise ModelError(f"{path}:{number}: unparsed trace line {line!r}")
        try:
            trace["v1"].append(float(fields[1]))
            trace["v2"].append(float(fields[2]))
            for key, index in (("y", 3), ("comparisons1", 4), ("done1", 5), ("comparisons2", 6), ("done2", 7)):
                trace[key].append(int(fields[index]))
        except ValueError:
            raise ModelError(f"{path}:{number}: unparsed trace line {line!r}") from None
    if not trace["v1"]:
        raise ModelError(f"{path}: no integration in the trace")
    return trace


def replay(params, bits, vin, reset_cycles, work, seed=1):
    """Model run at a DC input that follows recorded bits; its trace and disagreements."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    bits = [int(value) for value in bits]
    if not bits or any(value not in (-1, 1) for value in bits):
        raise ModelError("replay bits must be +1 or -1")
    bits_path = work / "replay_bits.txt"
    bits_path.write_text("".join(f"{value}\n" for value in bits))
    image = work / "model_replay_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(REPLAY_BENCH)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    trace_path = work / "replay_trace.txt"
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={params}", f"+model_seed={seed}",
                             f"+vin_v={vin:.12g}", f"+reset_cycles={reset_cycles}", f"+cycles={len(bits)}",
                             f"+replay_bits={bits_path}", f"+model_trace={trace_path}"],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "replay.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log or "$finish called" not in log:
        raise ModelError(f"vvp failed (exit {result.returncode}):\n{log}")
    found = [line for line in log.splitlines() if line.startswith("model_disagreements = ")]
    if len(found) != 1:
        raise ModelError("the replay printed no model_disagreements line")
    trace = read_trace(trace_path)
    trace["disagreements"] = int(found[0].split("=")[1])
    if len(trace["v1"]) < len(bits):
        raise ModelError(f"{trace_path}: {len(trace['v1'])} integrations, expected {len(bits)}")
    for key in ("v1", "v2", "y", "comparisons1", "done1", "comparisons2", "done2"):
        trace[key] = trace[key][:len(bits)]
    if trace["y"] != bits:
        raise ModelError("the model did not follow the replayed bits")
    return trace


# ---------------------------------------------------------------- parameters

def parameter_file(args, work):
    """The parameter file to run: given, or fitted from a block results file."""
    if args.params:
        fit.read_params(args.params)
        return Path(args.params)
    path = Path(work) / "model.params"
    fit.write_params(fit.fit(args.blocks), path, source=Path(args.blocks).name)
    return path


def corner_files(entries, blocks, work):
    """Parameter files by corner, from CORNER=FILE entries and block results files."""
    files = {}
    for entry in entries or []:
        corner, separator, path = entry.partition("=")
        if not separator or not corner or not path:
            raise RecordError(f"--params {entry!r}: expected CORNER=FILE")
        fit.read_params(path)
        files[corner] = Path(path)
    for path in blocks or []:
        corner = fit.read_blocks(path)["corner"]
        target = Path(work) / f"{corner}.params"
        fit.write_params(fit.fit(path), target, source=Path(path).name)
        files[corner] = target
    if not files:
        raise RecordError("no parameter file: give --params CORNER=FILE or --blocks FILE")
    return files


# ---------------------------------------------------------------- commands

def command_run(args):
    work = Path(args.work)
    params = parameter_file(args, work)
    image = compile_model(work)
    trace = work / "trace.txt" if args.trace else None
    point = run_point(image, params, work, args.amplitude_dbfs, args.samples, args.seed, trace=trace)

    for line in fit.figure_lines(fit.read_params(params)):
        print(line)
    print(f"samples = {args.samples}")
    print(f"amplitude_dbfs = {args.amplitude_dbfs:g}")
    print(f"tone_hz = {point['tone_hz']:.6g}")
    print(f"seed = {args.seed}")
    print(f"model_cpu_s = {point['cpu_s']:.2f}")
    print(f"sndr_db = {point['sndr_db']:.3f}")


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for corner in dict.fromkeys(row["corner"] for row in rows):
        points = [row for row in rows if row["corner"] == corner]
        axes.plot([row["amplitude_dbfs"] for row in points], [row["sndr_db"] for row in points],
                  marker="o", label=corner)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 31.25 kHz (dB)")
    axes.set_title("Dolstep model, SNDR against amplitude")
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def command_sweep(args):
    work = Path(args.work)
    files = corner_files(args.params, args.blocks, work)
    levels = [float(level) for level in args.amplitudes.split(",")] if args.amplitudes else SWEEP_DBFS
    image = compile_model(work)

    # one Icarus run at a time
    rows = []
    for corner, params in files.items():
        for dbfs in levels:
            point = run_point(image, params, work, dbfs, args.samples, args.seed,
                              tag=f"{corner}_{dbfs:g}")
            rows.append({"corner": corner, **point})
            print(f"{corner} {dbfs:g} dBFS  sndr_db = {point['sndr_db']:.2f}  cpu_s = {point['cpu_s']:.1f}",
                  flush=True)

    csv_path = Path(args.csv)
    csv_path.parent.mkdir(parents=True, exist_ok=True)
    with csv_path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["corner", "amplitude_dbfs", "sndr_db", "tone_hz", "cpu_s"])
        writer.writeheader()
        writer.writerows(rows)
    plot(rows, args.png)

    for corner in files:
        best = sndr.peak([(row["amplitude_dbfs"], row["sndr_db"]) for row in rows if row["corner"] == corner])
        print(f"peak_sndr_db_{corner} = {best[1]:.3f}")
        print(f"peak_amplitude_dbfs_{corner} = {best[0]:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dolstep.model",
                                     description="SNDR of the modulator model in Icarus")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="one sine at one amplitude")
    source = run.add_mutually_exclusive_group(required=True)
    source.add_argument("--params", help="model parameter file")
    source.add_argument("--blocks", help="block results file, fitted first")
    run.add_argument("--amplitude-dbfs", type=float, default=-3.0)
    run.add_argument("--samples", type=int, default=2 ** 15)
    run.add_argument("--seed", type=int, default=1)
    run.add_argument("--work", default="build/model")
    run.add_argument("--trace", action="store_true", help="keep the per-cycle trace in the work folder")

    sweep = commands.add_parser("sweep", help="SNDR against amplitude, one curve per corner")
    sweep.add_argument("--params", action="append", metavar="CORNER=FILE")
    sweep.add_argument("--blocks", action="append", metavar="FILE")
    sweep.add_argument("--amplitudes", help="comma-separated levels in dBFS")
    sweep.add_argument("--samples", type=int, default=2 ** 15)
    sweep.add_argument("--seed", type=int, default=1)
    sweep.add_argument("--work", default="build/sndr_sweep")
    sweep.add_argument("--csv", default="build/sndr_sweep/sndr_sweep.csv")
    sweep.add_argument("--png", default="build/sndr_sweep/sndr_sweep.png")

    args = parser.parse_args(argv)
    if args.samples < MIN_SAMPLES:
        parser.error(f"--samples must be at least {MIN_SAMPLES}")
    if args.seed == 0:
        parser.error("--seed must not be 0")

    started = time.monotonic()
    try:
        (command_run if args.command == "run" else command_sweep)(args)
    except (ModelError, RecordError, fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
