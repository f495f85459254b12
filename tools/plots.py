# ---------------------------------------------------------------------------
# plots.py  datasheet curves from bench records and model runs
# ---------------------------------------------------------------------------
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dolstep.records import RecordError, column, read_wrdata, rising_edges  # noqa: E402

PERIOD = 250e-9
HALF = 125e-9
FIGURE = (6.0, 3.4)


# ---------------------------------------------------------------- staircase
def staircase(record_path, png, integration, reset_cycles, label):
    """Vg1 of one first-OTA integration of an ota1_step record."""
    record = read_wrdata(record_path)
    time = column(record, "time")
    vg = (column(record, "v(xint1.vgp)") - column(record, "v(xint1.vgn)")) * 1e3
    start = (reset_cycles + integration - 1) * PERIOD + HALF
    window = (time >= start - 5e-9) & (time <= start + HALF)
    if np.count_nonzero(window) < 10:
        raise RecordError(f"{record_path}: integration {integration} is not in the record")
    done = [edge for edge in rising_edges(record, "v(done1)", 0.9) if start < edge < start + HALF]

    figure, (full, zoom) = plt.subplots(1, 2, figsize=FIGURE, sharex=True)
    for axis in (full, zoom):
        axis.plot((time[window] - start) * 1e9, vg[window], linewidth=0.8)
        for edge in done[:1]:
            axis.axvline((edge - start) * 1e9, color="grey", linestyle="--", linewidth=0.7)
        axis.set_xlabel("time from Phi2 (ns)")
        axis.grid(True, linewidth=0.3)
    full.set_ylabel("Vg1 differential (mV)")
    zoom.set_ylim(-3, 3)
    zoom.set_title("within 3 mV", fontsize=8)
    figure.suptitle(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


# ---------------------------------------------------------------- model curves
def spectrum(bits_path, png, label, sample_rate=4e6, band=31.25e3):
    """Output spectrum of a model bitstream, Blackman-Harris window."""
    bits = np.loadtxt(bits_path)
    if bits.ndim != 1 or bits.size < 1024 or not np.all(np.isin(bits, (-1, 1))):
        raise RecordError(f"{bits_path}: not a bitstream of +1 and -1")
    window = np.blackman(bits.size)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    power /= power.max()
    frequency = np.fft.rfftfreq(bits.size, 1 / sample_rate)

    figure, axis = plt.subplots(figsize=FIGURE)
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axis.axvline(band, color="grey", linestyle="--", linewidth=0.7)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dB, tone at 0)")
    axis.set_ylim(-160, 5)
    axis.grid(True, linewidth=0.3)
    axis.set_title(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def sndr_sweep(csv_path, png, label):
    """SNDR against input amplitude, one line per corner."""
    curves = {}
    with open(csv_path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"corner", "amplitude_dbfs", "sndr_db"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise RecordError(f"{csv_path}: header lacks {sorted(needed)}")
        for row in reader:
            curves.setdefault(row["corner"], []).append(
                (float(row["amplitude_dbfs"]), float(row["sndr_db"])))
    if not curves:
        raise RecordError(f"{csv_path}: no points")

    figure, axis = plt.subplots(figsize=FIGURE)
    for corner, points in sorted(curves.items()):
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3, label=corner)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("staircase")
    one.add_argument("record")
    one.add_argument("png")
    one.add_argument("--integration", type=int, default=1)
    one.add_argument("--reset-cycles", type=int, default=2)
    one.add_argument("--label", required=True)
    two = commands.add_parser("spectrum")
    two.add_argument("bits")
    two.add_argument("png")
    two.add_argument("--label", required=True)
    three = commands.add_parser("sweep")
    three.add_argument("csv")
    three.add_argument("png")
    three.add_argument("--label", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "staircase":
            staircase(args.record, args.png, args.integration, args.reset_cycles, args.label)
        elif args.command == "spectrum":
            spectrum(args.bits, args.png, args.label)
        else:
            sndr_sweep(args.csv, args.png, args.label)
    except (RecordError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
