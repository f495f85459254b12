# ---------------------------------------------------------------------------
# records.py  ngspice wrdata records and per-cycle sampling
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record is missing, garbled or too short for the measurement."""


# ---------------------------------------------------------------- reading

def read_wrdata(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path}: empty record")

    names = lines[0].split()
    if len(names) < 2 or not names[0].lower().startswith(scale):
        raise RecordError(f"{path}: first line is not a header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two samples")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: record holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: {scale} does not increase")

    record = {scale: table[:, 0]}
    for column, name in enumerate(names[1:], start=1):
        record[name.lower()] = table[:, column]
    return record


def column(record, name):
    key = name.lower()
    if key not in record:
        raise RecordError(f"record has no vector {name}")
    return record[key]


# ---------------------------------------------------------------- sampling

def sample(record, name, times):
    """Values of one vector at given times, linearly interpolated."""
    time = record["time"]
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.min() < time[0] or times.max() > time[-1]:
        raise RecordError(f"sample time outside the record ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(times, time, column(record, name))


def rising_edges(record, name, threshold):
    """Times at which a vector crosses threshold upward, interpolated."""
    time = record["time"]
    values = column(record, name)
    above = values >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(record, name, threshold):
    time = record["time"]
    values = column(record, name)
    above = values >= threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (values[index] - threshold) / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_edge_after(edges, start, stop=math.inf):
    """First edge in [start, stop), or None."""
    inside = edges[(edges >= start) & (edges < stop)]
    return float(inside[0]) if inside.size else None
