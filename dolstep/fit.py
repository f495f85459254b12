# ---------------------------------------------------------------------------
# fit.py  model parameters from the block results of a corner
# ---------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

VREF             = 0.6    # V, VREFP - VREFN from the bench reference
UNITS            = {"cs1": 5, "ci1": 20, "cs2": 4, "cd2": 1, "ci2": 8}   # 50 fF units
CMFB_SENSE_UNITS = 1      # one sense capacitor on each output

# the xw_* wire loads are 2.1 um squares, counted like the 4.85 um unit as
# 2 fF/um2 on (w + 0.15) um squared
WIRE_UNITS = (2.1 + 0.15) ** 2 / (4.85 + 0.15) ** 2

# Switch junctions and overlaps are not in the block results. These are
# estimates from the device sizes in the netlists: the Vg-side and reset
# tgates on Vg, and the driver drains, reset and sampling tgates on Vo.
VG_JUNCTION_FF    = {1: 30.0, 2: 20.0}
VO_JUNCTION_FF    = {1: 30.0, 2: 20.0}
QUANTIZER_GATE_FF = 3.6   # StrongARM input devices of 2/0.15 um on Vo2

LEVELS   = {1: 4, 2: 2}
POINTS   = 3
OTA_KEYS = ("first_decision_ns", "comparison_ns", "offset_mv", "noise_mv", "input_cap_ff",
            "vo_levels_v", "level_charge_fc", "level_charge_n_fc", "done_charge_fc",
            "leak_mv_per_us")


class FitError(ValueError):
    """A block results file that is missing a key, garbled or out of range."""


# ---------------------------------------------------------------- reading

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FitError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise FitError(f"{where}: {value!r} is not finite")
    return float(value)


def _positive(value, where):
    value = _number(value, where)
    if value <= 0:
        raise FitError(f"{where}: {value} must be positive")
    return value


def _key(table, key, where):
    if not isinstance(table, dict):
        raise FitError(f"{where}: expected a table")
    if key not in table:
        raise FitError(f"{where}: missing key {key!r}")
    return table[key]


def _row(values, length, where):
    if not isinstance(values, list) or len(values) != length:
        raise FitError(f"{where}: expected a list of {length} numbers")
    return [_number(value, f"{where}[{index}]") for index, value in enumerate(values)]


def _charges(table, key, levels, sign, where):
    rows = _key(table, key, where)
    if not isinstance(rows, list) or len(rows) != levels:
        raise FitError(f"{where}.{key}: expected {levels} rows, finest first")
    charges = [_row(row, POINTS, f"{where}.{key}[{k}]") for k, row in enumerate(rows)]

    # A CMP_P pulse follows a positive Vg and must pull OUTP - OUTN down,
    # a CMP_N pulse must push it up. Any other sign runs the staircase away.
    for k, row in enumerate(charges):
        for point, charge in enumerate(row):
            if charge * sign <= 0:
                expected = "negative" if sign < 0 else "positive"
                raise FitError(f"{where}.{key}[{k}][{point}] = {charge} fC, expected {expected}")
    for k in range(1, levels):
        for point in range(POINTS):
            if abs(charges[k][point]) <= abs(charges[k - 1][point]):
                raise FitError(f"{where}.{key}: row {k} is not coarser than row {k - 1}, "
                               "rows must run from the finest level up")
    return charges


def read_ota(table, levels, where):
    ota = {key: _key(table, key, where) for key in OTA_KEYS}
    result = {
        "first_decision_ns": _positive(ota["first_decision_ns"], f"{where}.first_decision_ns"),
        "comparison_ns": _positive(ota["comparison_ns"], f"{where}.comparison_ns"),
        "offset_mv": _number(ota["offset_mv"], f"{where}.offset_mv"),
        "noise_mv": _number(ota["noise_mv"], f"{where}.noise_mv"),
        "input_cap_ff": _positive(ota["input_cap_ff"], f"{where}.input_cap_ff"),
        "vo_levels_v": _row(ota["vo_levels_v"], POINTS, f"{where}.vo_levels_v"),
        "level_charge_fc": _charges(table, "level_charge_fc", levels, -1, where),
        "level_charge_n_fc": _charges(table, "level_charge_n_fc", levels, +1, where),
        "done_charge_fc": _number(ota["done_charge_fc"], f"{where}.done_charge_fc"),
        "leak_mv_per_us": _number(ota["leak_mv_per_us"], f"{where}.leak_mv_per_us"),
    }
    if result["noise_mv"] < 0:
        raise FitError(f"{where}.noise_mv: {result['noise_mv']} is negative")
    points = result["vo_levels_v"]
    if any(b <= a for a, b in zip(points, points[1:])):
        raise FitError(f"{where}.vo_levels_v: {points} must increase")
    return result


def read_blocks(source):
    """Check a block results table (or the JSON file holding it)."""
    if isinstance(source, (str, Path)):
        path = Path(source)
        if not path.is_file():
            raise FitError(f"{path}: no block results file")
        try:
            source = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise FitError(f"{path}: not JSON ({error})") from None

    corner = _key(source, "corner", "blocks")
    if not isinstance(corner, str) or not corner.strip():
        raise FitError(f"blocks.corner: {corner!r} is not a corner name")
    clock = _key(source, "clock", "blocks")
    blocks = {
        "corner": corner,
        "vdd": _positive(_key(source, "vdd", "blocks"), "blocks.vdd"),
        "temp": _number(_key(source, "temp", "blocks"), "blocks.temp"),
        "ph2_window_ns": _positive(_key(clock, "ph2_window_ns", "blocks.clock"),
                                   "blocks.clock.ph2_window_ns"),
        "ph1_window_ns": _positive(_key(clock, "ph1_window_ns", "blocks.clock"),
                                   "blocks.clock.ph1_window_ns"),
        "mim_unit_ff": _positive(_key(source, "mim_unit_ff", "blocks"), "blocks.mim_unit_ff"),
    }
    for number in (1, 2):
        name = f"ota{number}"
        blocks[name] = read_ota(_key(source, name, "blocks"), LEVELS[number], f"blocks.{name}")
    return blocks


# ---------------------------------------------------------------- fit

def capacitors(blocks):
    """Capacitor network of both integrators in fF (per side, as seen differentially)."""
    unit = blocks["mim_unit_ff"]
    caps = {f"{name}_ff": count * unit for name, count in UNITS.items()}
    wire = WIRE_UNITS * unit

    caps["cp1_ff"] = blocks["ota1"]["input_cap_ff"] + wire + VG_JUNCTION_FF[1]
    caps["cp2_ff"] = blocks["ota2"]["input_cap_ff"] + wire + VG_JUNCTION_FF[2]

    # Cs2 samples Vo1 in Phi2, so it is part of the first OTA's load
    caps["cl1_ff"] = caps["cs2_ff"] + CMFB_SENSE_UNITS * unit + 2 * wire + VO_JUNCTION_FF[1]
    caps["cl2_ff"] = CMFB_SENSE_UNITS * unit + wire + QUANTIZER_GATE_FF + VO_JUNCTION_FF[2]
    return caps


def leak_charge_rate(leak_mv_per_us, cs, cp, ci, cl_idle):
    """Leakage of an isolated Vg node as charge per ns (fC/ns).

    The drift was read with Cs and Ci on the node and Vo floating on its load.
    """
    node = cs + cp + ci * cl_idle / (ci + cl_idle)
    return leak_mv_per_us * 1e-6 * node


def fit(source):
    """Model parameters, in the order of the parameter file."""
    blocks = read_blocks(source)
    caps = capacitors(blocks)

    params = {"vref_v": VREF}
    params.update(caps)

    sampling = {1: caps["cs1_ff"], 2: caps["cs2_ff"] + caps["cd2_ff"]}
    idle_load = {1: caps["cl1_ff"] - caps["cs2_ff"], 2: caps["cl2_ff"]}
    windows = {1: blocks["ph2_window_ns"], 2: blocks["ph1_window_ns"]}

    for number in (1, 2):
        ota = blocks[f"ota{number}"]
        prefix = f"ota{number}"
        levels = LEVELS[number]
        params[f"{prefix}_levels"] = levels
        params[f"{prefix}_window_ns"] = windows[number]
        params[f"{prefix}_first_decision_ns"] = ota["first_decision_ns"]
        params[f"{prefix}_comparison_ns"] = ota["comparison_ns"]
        params[f"{prefix}_trip_mv"] = ota["offset_mv"]
        params[f"{prefix}_noise_mv_est_noise"] = ota["noise_mv"]
        params[f"{prefix}_done_charge_fc"] = ota["done_charge_fc"]
        params[f"{prefix}_leak_fc_per_ns"] = leak_charge_rate(
            ota["leak_mv_per_us"], sampling[number], caps[f"cp{number}_ff"],
            caps[f"ci{number}_ff"], idle_load[number])
        for point, level in enumerate(ota["vo_levels_v"]):
            params[f"{prefix}_vo{point}_v"] = level

        # The block rows run from the finest level up. The model counts AMP
        # bits as ota_control does, from bit 0 at the coarsest level.
        for bit in range(levels):
            row = levels - 1 - bit
            for point in range(POINTS):
                params[f"{prefix}_charge_p_amp{bit}_vo{point}_fc"] = ota["level_charge_fc"][row][point]
                params[f"{prefix}_charge_n_amp{bit}_vo{point}_fc"] = ota["level_charge_n_fc"][row][point]
    return params


# ---------------------------------------------------------------- derived figures

def network(params, number):
    """Vg capacitance in integration, load and Ci of one OTA, fF."""
    sampling = params["cs1_ff"] if number == 1 else params["cs2_ff"] + params["cd2_ff"]
    return (sampling + params[f"cp{number}_ff"], params[f"cl{number}_ff"], params[f"ci{number}_ff"])


def vg_step_mv(params, number, charge_fc):
    """Move of Vg in mV for a charge put on Vo, with Cs on Vg and Vo loaded by CL."""
    cg, cl, ci = network(params, number)
    return 1e3 * charge_fc * ci / (cg * cl + cg * ci + ci * cl)


def comparisons_in_window(params, number):
    first = params[f"ota{number}_first_decision_ns"]
    period = params[f"ota{number}_comparison_ns"]
    window = params[f"ota{number}_window_ns"]
    return 0 if first > window else int(math.floor((window - first) / period + 1e-9)) + 1


def derived(params):
    """Step sizes and comparison count that follow from the parameters."""
    figures = {}
    for number in (1, 2):
        prefix = f"ota{number}"
        levels = int(params[f"{prefix}_levels"])
        cg, cl, ci = network(params, number)
        figures[f"{prefix}_ceff_ff"] = cg + cl * (1 + cg / ci)
        finest = levels - 1
        steps = [abs(vg_step_mv(params, number, params[f"{prefix}_charge_{side}_amp{finest}_vo{point}_fc"]))
                 for side in ("p", "n") for point in range(POINTS)]
        figures[f"{prefix}_finest_step_min_mv"] = min(steps)
        figures[f"{prefix}_finest_step_max_mv"] = max(steps)
        coarse = [abs(vg_step_mv(params, number, params[f"{prefix}_charge_{side}_amp0_vo{point}_fc"]))
                  for side in ("p", "n") for point in range(POINTS)]
        figures[f"{prefix}_coarse_step_max_mv"] = max(coarse)
        figures[f"{prefix}_comparisons_in_window"] = comparisons_in_window(params, number)
    return figures


# ---------------------------------------------------------------- files

def _format(value):
    return str(value) if isinstance(value, int) else f"{value:.9g}"


def write_params(params, path, source=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    width = max(len(name) for name in params)
    lines = ["# model parameters, generated by dolstep.fit" + (f" from {source}" if source else "")]
    lines += [f"{name:<{width}}  {_format(value)}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def read_params(path):
    """A parameter file as the model reads it: every line `name value`."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: unparsed line {line.strip()!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise FitError(f"{path}:{number}: unparsed value {fields[1]!r}") from None
        if not math.isfinite(value):
            raise FitError(f"{path}:{number}: {fields[0]} is not finite")
        params[fields[0]] = int(value) if fields[0].endswith("_levels") else value
    return params


def figure_lines(params):
    """Every parameter and derived figure as a `name = value` line."""
    table = dict(params)
    table.update(derived(params))
    return [f"{name} = {_format(value)}" for name, value in table.items()]


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dolstep.fit",
                                     description="model parameters from a block results file")
    parser.add_argument("blocks", help="block results JSON of one corner")
    parser.add_argument("-o", "--output", required=True, help="model parameter file to write")
    args = parser.parse_args(argv)
    try:
        params = fit(args.blocks)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    write_params(params, args.output, source=Path(args.blocks).name)
    for line in figure_lines(params):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
