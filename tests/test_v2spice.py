# ============================================================================
#  test_v2spice.py    tests of the Verilog to SPICE converter
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import v2spice  # noqa: E402


@pytest.fixture(scope="module")
def cell_pins():
    # A missing kit is a failure here, never a skip.
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the installed kit"
    return v2spice.read_cell_pins(v2spice.default_library())


def convert(text, cell_pins):
    return v2spice.to_spice(v2spice.parse_module(text), cell_pins, "case.v")


HEADER = """module case_cell (inout VDD, inout VSS, input A, output Y);
"""
POWER = ".VPWR(VDD), .VGND(VSS), .VPB(VDD), .VNB(VSS)"


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------

def test_kit_pin_order(cell_pins):
    assert cell_pins["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert cell_pins["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_known_answer(cell_pins):
    text = (CASES / "half_latch.v").read_text()
    result = v2spice.to_spice(v2spice.parse_module(text), cell_pins, "half_latch.v")
    assert result == (CASES / "half_latch.spice").read_text()


def test_command_line_default_output(tmp_path):
    source = CASES / "half_latch.v"
    completed = subprocess.run([sys.executable, str(ROOT / "tools" / "v2spice.py"), str(source)],
                               cwd=tmp_path, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    written = tmp_path / "build" / "logic" / "half_latch.spice"
    assert written.read_text() == (CASES / "half_latch.spice").read_text()


# The expected file was checked by hand against the kit's pin orders.
def test_flow_netlist_known_answer(cell_pins):
    text = (CASES / "flow_netlist.v").read_text()
    result = v2spice.to_spice(v2spice.parse_module(text), cell_pins, "flow_netlist.v",
                              supplies=("VDD", "VSS"), ports=["VDD", "VSS", "CLK", "RESET", "Q"])
    assert result == (CASES / "flow_netlist.spice").read_text()


def test_flow_netlist_command_line(tmp_path):
    output = tmp_path / "toggle.spice"
    completed = subprocess.run([sys.executable, str(ROOT / "tools" / "v2spice.py"),
                                str(CASES / "flow_netlist.v"), "--supplies", "VDD", "VSS",
                                "--ports", "VDD VSS CLK RESET Q", "-o", str(output)],
                               capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    assert output.read_text() == (CASES / "flow_netlist.spice").read_text()


def test_supplies_tie_rails_the_right_way(cell_pins):
    text = (CASES / "flow_netlist.v").read_text()
    result = v2spice.to_spice(v2spice.parse_module(text), cell_pins, "case.v", supplies=("PWR", "GND"))
    inverter = next(line for line in result.splitlines() if line.startswith("X_1_ "))
    # inv_1 pins: A VGND VNB VPB VPWR Y
    assert inverter.split()[1:7] == ["RESET", "GND", "GND", "PWR", "PWR", "_0_"]
    assert result.splitlines()[1].split()[2:4] == ["PWR", "GND"]


def test_escaped_name_same_as_plain(cell_pins):
    text = HEADER + f"    sky130_fd_sc_hd__inv_1 \\u1  (.A(\\A ), .Y(Y), {POWER});\nendmodule\n"
    assert "Xu1 A VSS VSS VDD VDD Y " in convert(text, cell_pins)


@pytest.mark.parametrize("name", ["ota_control4", "ota_control2"])
def test_project_netlists_convert(name, cell_pins):
    text = (ROOT / "logic" / f"{name}.v").read_text()
    module = v2spice.parse_module(text)
    assert module["name"] == name
    result = v2spice.to_spice(module, cell_pins, f"{name}.v")
    assert result.splitlines()[1].split()[1] == name
    assert result.count("\nX") == len(module["instances"])


# ----------------------------------------------------------------------------
#  Failures
# ----------------------------------------------------------------------------

FAILURES = {
    "unknown cell": (
        HEADER + f"    sky130_fd_sc_hd__nand7_1 u1 (.A(A), .Y(Y), {POWER});\nendmodule\n",
        "unknown cell sky130_fd_sc_hd__nand7_1"),
    "unknown pin": (
        HEADER + f"    sky130_fd_sc_hd__inv_1 u1 (.A(A), .Z(Y), {POWER});\nendmodule\n",
        "unknown pin Z"),
    "missing pin": (
        HEADER + f"    sky130_fd_sc_hd__inv_1 u1 (.A(A), {POWER});\nendmodule\n",
        "unconnected pin Y"),
    "empty connection": (
        HEADER + f"    sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(), {POWER});\nendmodule\n",
        "pin Y is unconnected"),
    "undeclared net": (
        HEADER + f"    sky130_fd_sc_hd__inv_1 u1 (.A(stray), .Y(Y), {POWER});\nendmodule\n",
        "net stray on pin A is not declared"),
    "positional connection": (
        HEADER + "    sky130_fd_sc_hd__inv_1 u1 (A, Y, VSS, VSS, VDD, VDD);\nendmodule\n",
        "cannot parse connection"),
    "unparsed line": (
        HEADER + "    assign Y = A;\nendmodule\n",
        "cannot parse statement"),
    "no endmodule": (
        HEADER + f"    sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(Y), {POWER});\n",
        "has no endmodule"),
    "escaped name clashes with a plain one": (
        HEADER + "    wire a_b;\n    wire \\a$b ;\n"
        f"    sky130_fd_sc_hd__inv_1 u1 (.A(\\a$b ), .Y(a_b), {POWER});\n"
        f"    sky130_fd_sc_hd__inv_1 u2 (.A(a_b), .Y(Y), {POWER});\nendmodule\n",
        r"escaped name \\a\$b clashes with a_b"),
    "two escaped names clash": (
        HEADER + "    wire \\a.b ;\n    wire \\a$b ;\n"
        f"    sky130_fd_sc_hd__inv_1 u1 (.A(\\a$b ), .Y(\\a.b ), {POWER});\n"
        f"    sky130_fd_sc_hd__inv_1 u2 (.A(\\a.b ), .Y(Y), {POWER});\nendmodule\n",
        r"clashes with \\a\.b as a_b"),
    "flow netlist without supplies": (
        (CASES / "flow_netlist.v").read_text(),
        "unconnected pin VGND VNB VPB VPWR"),
}


@pytest.mark.parametrize("case", sorted(FAILURES))
def test_failure(case, cell_pins):
    text, message = FAILURES[case]
    with pytest.raises(v2spice.ConversionError, match=message):
        convert(text, cell_pins)


def test_supply_already_a_port(cell_pins):
    module = v2spice.parse_module(HEADER + f"    sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(Y), {POWER});\nendmodule\n")
    with pytest.raises(v2spice.ConversionError, match="supply VDD is already a net"):
        v2spice.to_spice(module, cell_pins, "case.v", supplies=("VDD", "VSS"))


def test_supplies_must_differ(cell_pins):
    module = v2spice.parse_module((CASES / "flow_netlist.v").read_text())
    with pytest.raises(v2spice.ConversionError, match="must differ"):
        v2spice.to_spice(module, cell_pins, "case.v", supplies=("VDD", "VDD"))


@pytest.mark.parametrize("ports", [["VDD", "VSS", "CLK", "Q"], ["VDD", "VSS", "CLK", "RESET", "Q", "Q"],
                                   ["VDD", "VSS", "CLK", "RESET", "D"]])
def test_port_order_must_match(ports, cell_pins):
    module = v2spice.parse_module((CASES / "flow_netlist.v").read_text())
    with pytest.raises(v2spice.ConversionError, match="does not match the ports"):
        v2spice.to_spice(module, cell_pins, "case.v", supplies=("VDD", "VSS"), ports=ports)


def test_missing_library(tmp_path):
    with pytest.raises(v2spice.ConversionError, match="cell library not found"):
        v2spice.read_cell_pins(str(tmp_path / "nokit.spice"))


def test_command_line_failure_exit(tmp_path):
    source = tmp_path / "bad.v"
    source.write_text(FAILURES["unknown cell"][0])
    completed = subprocess.run([sys.executable, str(ROOT / "tools" / "v2spice.py"), str(source)],
                               cwd=tmp_path, capture_output=True, text=True)
    assert completed.returncode != 0
    assert "unknown cell" in completed.stderr
    assert not (tmp_path / "build").exists()
