# ---------------------------------------------------------------------------
# test_datasheet_tables.py  datasheet tables from sign-off values
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_tables  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
SPECS = [
    {"name": "ota1_residual", "figure": "ota1_step.residual_mv", "max": 0.6, "unit": "mV"},
    {"name": "power", "figure": "modulator_dc.power_mw", "max": 0.8, "unit": "mW"},
]


def rows(lines):
    """Cells of each table row after the header."""
    table = []
    for line in lines:
        if line.startswith("   * - "):
            table.append([line[7:]])
        elif line.startswith("     - "):
            table[-1].append(line[7:])
    return table[1:]


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_minimum_typical_maximum_in_either_order(order):
    values = {"ota1_residual": {"tt": [0.2], order[0]: [0.5], order[1]: [0.3]}, "power": {"tt": [0.25]}}
    table = rows(datasheet_tables.table_lines(SPECS, values, "schematic", "run A"))
    residual = table[0]
    assert residual[:7] == ["ota1_residual", "≤ 0.6", "mV", "0.2", "0.2", "0.5", "yes"]
    assert residual[-1] == "run A"
    assert table[1][3:6] == ["0.25", "0.25", "0.25"]


def test_values_file_reads_every_corner():
    values = datasheet_tables.read_values(CASES / "values.csv")
    assert values["ota1_residual"] == {"tt": [0.2], "ss_cold": [0.5], "ff_hot": [0.3]}
    # a mismatch statistic gives two values at tt, and no single typical one
    assert values["input_offset"] == {"tt": [-22.5, 20.2]}


def test_garbled_or_missing_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\npower,tt,abc,mW,schematic\n")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.read_values(bad)
    bad.write_text("row,where,value,unit,netlist\npower,tt,nan,mW,schematic\n")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.read_values(bad)
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.read_values(tmp_path / "none.csv")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.table_lines(SPECS, {}, "schematic", "run A")


def test_model_table_needs_every_figure(tmp_path):
    for corner in datasheet_tables.CORNERS:
        folder = tmp_path / "spec" / "sndr" / corner
        folder.mkdir(parents=True)
        lines = [f"{name} = 1.5" for name, _, _ in datasheet_tables.MODEL_FIGURES]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    table = datasheet_tables.model_lines(tmp_path, "run B")
    assert "     - 1.5" in table
    (tmp_path / "spec" / "sndr" / "tt" / "command.log").write_text("sndr_db = 70\n")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.model_lines(tmp_path, "run B")


@pytest.mark.parametrize("values", [[0.2, 0.7], [0.7, 0.2]])
def test_a_value_past_the_limit_is_not_met(values):
    assert datasheet_tables.met_text(SPECS[0], values) == "no"
    assert datasheet_tables.met_text({"min": -24, "max": 24}, [-22.5, 20.2]) == "yes"
    assert datasheet_tables.met_text({"min": 60}, [69.9, 56.9]) == "no"
