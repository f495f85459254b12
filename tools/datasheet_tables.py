# ---------------------------------------------------------------------------
# datasheet_tables.py  datasheet tables from sign-off values
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")

# where each figure comes from, by the bench that prints it
SOURCES = {
    "comparator_offset": "extracted comparator",
    "finest_step": "schematic core, extracted comparator",
    "sndr": "model",
    "seq_logic": "RTL in Icarus",
    "seq_flow": "routed sequencer",
    "ctrl_logic": "control netlists in Icarus",
}
DEFAULT_SOURCE = "schematic core, extracted comparator"
ROW_SOURCES = {"model_tracking": "model against the schematic core"}
DRAWN_SOURCES = {"pulse_driver4": "extracted pulse_driver4"}


class TableError(ValueError):
    """A values file or configuration that cannot give a table."""


# ---------------------------------------------------------------- inputs
def read_rows(config_path):
    """Spec rows of a configuration and of the files it includes."""
    config_path = Path(config_path)
    root = config_path.parent.parent
    try:
        data = tomllib.loads(config_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config_path}: {error}") from error
    rows = []
    include = data.get("include")
    if include:
        rows += read_rows(root / include)
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise TableError(f"{config_path}: a spec row without name or figure")
        rows.append(spec)
    return rows


def read_values(values_path):
    """Values by row and corner from a sign-off spec/values.csv."""
    values_path = Path(values_path)
    if not values_path.is_file():
        raise TableError(f"{values_path}: no values file")
    values = {}
    with values_path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{values_path}: header is not row,where,value,...")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise TableError(f"{values_path}: row {line['row']}: value {line['value']!r}") from error
            if not math.isfinite(value):
                raise TableError(f"{values_path}: row {line['row']}: value {line['value']!r}")
            # "tt", "tt sink_start_high=1" or "tt, 3sigma of 30 samples"
            where = line["where"].replace(",", " ").split()
            if not where:
                raise TableError(f"{values_path}: row {line['row']}: no corner")
            corner = where[0]
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise TableError(f"{values_path}: no values")
    return values


# ---------------------------------------------------------------- table
def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"≥ {low:g}"
    if high is not None:
        return f"≤ {high:g}"
    raise TableError(f"row {spec['name']}: no limit")


def met_text(spec, values):
    """yes when every value lies within the row's limits (a 3 sigma row prints both bounds)."""
    low, high = spec.get("min"), spec.get("max")
    inside = all((low is None or value >= low) and (high is None or value <= high) for value in values)
    return "yes" if inside else "no"


def number(value):
    return "" if value is None else f"{value:.4g}"


def table_lines(specs, values, source_default, run_name):
    """One RST list-table of rows with minimum, typical and maximum."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit", "     - Min",
             "     - Typ (tt)", "     - Max", "     - Met", "     - Source", "     - Run"]
    header = len(lines)
    for spec in specs:
        measured = values.get(spec["name"])
        if measured is None:
            continue
        every = [value for corner in CORNERS for value in measured.get(corner, [])]
        if not every:
            raise TableError(f"row {spec['name']}: no value at {', '.join(CORNERS)}")
        typical = measured.get("tt", [])
        typical = typical[0] if len(typical) == 1 else None
        bench = spec["figure"].split(".")[0]
        source = ROW_SOURCES.get(spec["name"], SOURCES.get(bench, source_default))
        if spec.get("samples"):
            source = f"schematic, {spec['samples']} mismatch samples"
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines += [f"   * - {spec['name']}{stretch}",
                  f"     - {limit_text(spec)}",
                  f"     - {spec.get('unit', '')}",
                  f"     - {number(min(every))}",
                  f"     - {number(typical)}",
                  f"     - {number(max(every))}",
                  f"     - {met_text(spec, every)}",
                  f"     - {source}",
                  f"     - {run_name}"]
    if len(lines) == header:
        raise TableError("no row of the configuration has a value")
    return lines


# model parameters printed by the sndr bench, with their labels
MODEL_FIGURES = (
    ("ota1_comparison_ns", "first OTA comparison period", "ns"),
    ("ota1_first_decision_ns", "first OTA first decision after PHI rises", "ns"),
    ("ota1_window_ns", "first OTA phase window", "ns"),
    ("ota1_finest_step_max_mv", "first OTA largest finest step", "mV"),
    ("ota1_coarse_step_max_mv", "first OTA largest coarse step", "mV"),
    ("ota1_trip_mv", "first comparator offset", "mV"),
    ("ota1_noise_mv_est_noise", "comparator noise sigma, estimate from .noise", "mV"),
    ("ota2_comparison_ns", "second OTA comparison period", "ns"),
    ("ota2_finest_step_max_mv", "second OTA largest finest step", "mV"),
    ("sndr_db", "SNDR at -3 dBFS, 2^15 samples", "dB"),
)


def read_figures(log_path):
    """name = value lines of a command bench log."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise TableError(f"{log_path}: no command log")
    figures = {}
    for line in log_path.read_text(errors="replace").splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.strip() and " " not in name.strip():
            try:
                figures[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                continue
    return figures


def model_lines(run_folder, run_name):
    """One RST table of the fitted parameters at each corner."""
    by_corner = {}
    for corner in CORNERS:
        figures = read_figures(Path(run_folder) / "spec" / "sndr" / corner / "command.log")
        missing = [name for name, _, _ in MODEL_FIGURES if name not in figures]
        if missing:
            raise TableError(f"sndr at {corner}: no figure {', '.join(missing)}")
        by_corner[corner] = figures
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Unit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Run"]
    for name, label, unit in MODEL_FIGURES:
        lines += [f"   * - {label}", f"     - {unit}"]
        lines += [f"     - {number(by_corner[corner][name])}" for corner in CORNERS]
        lines += [f"     - {run_name}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-name", required=True, help="the run the values come from")
    parser.add_argument("--out", required=True)
    parser.add_argument("--model-run", help="sign-off run folder whose sndr logs give the model table")
    parser.add_argument("--model-out", help="file for the model table")
    parser.add_argument("pairs", nargs="+", help="CONFIG.toml=RUN_FOLDER pairs")
    args = parser.parse_args(argv)
    if bool(args.model_run) != bool(args.model_out):
        parser.error("--model-run and --model-out go together")

    out = [".. Generated by tools/datasheet_tables.py from the spec/values.csv",
           "   of the sign-off run named in each table. Do not edit by hand.", ""]
    try:
        for pair in args.pairs:
            config, _, folder = pair.partition("=")
            if not folder:
                raise TableError(f"{pair}: expected CONFIG=RUN_FOLDER")
            name = Path(config).stem
            specs = read_rows(config)
            values = read_values(Path(folder) / "spec" / "values.csv")
            source = DRAWN_SOURCES.get(name, DEFAULT_SOURCE)
            out += [f".. _table-{name}:", "", f"**{name}**", ""]
            out += table_lines(specs, values, source, args.run_name) + [""]
        if args.model_run:
            model = [".. Generated by tools/datasheet_tables.py from the sndr logs of the",
                     "   sign-off run named in the table. Do not edit by hand.", ""]
            model += model_lines(args.model_run, args.run_name)
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text("\n".join(out) + "\n")
    if args.model_run:
        Path(args.model_out).write_text("\n".join(model) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
