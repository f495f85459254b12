#!/usr/bin/env python3
# ============================================================================
#  v2spice.py    structural standard-cell Verilog to SPICE subcircuit
# ============================================================================

import argparse
import os
import re
import sys

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_PREFIX = "sky130_fd_sc_hd__"
DIRECTIONS = ("input", "output", "inout")
IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


class ConversionError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Kit pin orders
# ----------------------------------------------------------------------------

def read_cell_pins(library_path):
    if not os.path.isfile(library_path):
        raise ConversionError(f"cell library not found: {library_path}")
    pins = {}
    with open(library_path) as handle:
        lines = handle.read().splitlines()

    # SPICE continuation lines start with '+'
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise ConversionError(f"no .subckt found in {library_path}")
    return pins


def default_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ConversionError("PDK_ROOT is not set and no --library was given")
    return os.path.join(pdk_root, CELL_LIBRARY)


# ----------------------------------------------------------------------------
#  Verilog parsing
# ----------------------------------------------------------------------------

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def rename_escaped(text):
    """Give escaped identifiers (\\name$x ) plain names that SPICE accepts.

    The new name keeps every letter, digit and underscore and turns any other
    character into an underscore. A new name that is already in use, plain or
    from another escaped identifier, is an error, because the two nets would
    otherwise be merged.
    """
    plain = set(re.findall(r"(?<![\\A-Za-z0-9_$])" + IDENTIFIER, re.sub(r"\\\S+", " ", text)))
    owners = {}

    def replace(match):
        original, ending = match.groups()
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", original):
            return original + ending
        name = re.sub(r"[^A-Za-z0-9_]", "_", original)
        if not re.match(r"[A-Za-z_]", name):
            name = "_" + name
        owner = owners.setdefault(name, original)
        if name in plain or owner != original:
            other = name if name in plain else "\\" + owner
            raise ConversionError(f"escaped name \\{original} clashes with {other} as {name}")
        return name + ending

    return re.sub(r"\\(\S+)(\s|$)", replace, text)


def split_statements(text):
    """Split on ';' and keep the line number where each statement starts."""
    statements = []
    line = 1
    start_line = 1
    current = ""
    for character in text:
        if not current.strip():
            start_line = line
        if character == ";":
            statements.append((start_line, current.strip()))
            current = ""
        else:
            current += character
        if character == "\n":
            line += 1
    if current.strip():
        statements.append((start_line, current.strip()))
    return statements


def parse_port_list(line, body):
    ports = []
    directions = {}
    direction = None
    for item in body.split(","):
        words = item.split()
        if not words:
            raise ConversionError(f"line {line}: empty port in module header")
        if words[0] in DIRECTIONS:
            direction = words[0]
            words = [word for word in words[1:] if word not in ("wire", "logic")]
        if len(words) != 1 or not re.fullmatch(IDENTIFIER, words[0]):
            raise ConversionError(f"line {line}: cannot parse port '{item.strip()}'")
        ports.append(words[0])
        if direction:
            directions[words[0]] = direction
    return ports, directions


def parse_connections(line, instance, body):
    connections = {}
    for item in re.split(r",(?![^()]*\))", body):
        item = item.strip()
        match = re.fullmatch(r"\.(" + IDENTIFIER + r")\s*\(\s*(" + IDENTIFIER + r")?\s*\)", item)
        if not match:
            raise ConversionError(f"line {line}: instance {instance}: cannot parse connection '{item}'")
        pin, net = match.groups()
        if net is None:
            raise ConversionError(f"line {line}: instance {instance}: pin {pin} is unconnected")
        if pin in connections:
            raise ConversionError(f"line {line}: instance {instance}: pin {pin} connected twice")
        connections[pin] = net
    return connections


def parse_module(text, module_name=None):
    statements = split_statements(rename_escaped(strip_comments(text)))
    modules = []
    current = None

    for line, statement in statements:
        words = statement.split()

        # endmodule carries no semicolon, so it prefixes the next statement
        while words and words[0] == "endmodule":
            if current is None:
                raise ConversionError(f"line {line}: endmodule without module")
            modules.append(current)
            current = None
            statement = statement[len("endmodule"):].strip()
            words = statement.split()
        if not words:
            continue

        if words[0] == "module":
            match = re.fullmatch(r"module\s+(" + IDENTIFIER + r")\s*\((.*)\)", statement, flags=re.S)
            if not match:
                raise ConversionError(f"line {line}: cannot parse module header")
            ports, directions = parse_port_list(line, match.group(2))
            current = {"name": match.group(1), "ports": ports, "directions": directions,
                       "wires": set(), "instances": []}
            continue

        if current is None:
            if words[0] == "`timescale" or words[0] == "`default_nettype":
                continue
            raise ConversionError(f"line {line}: statement outside a module: '{statement[:60]}'")

        if words[0] in DIRECTIONS or words[0] in ("wire", "supply0", "supply1"):
            names = statement.split(None, 1)[1] if len(words) > 1 else ""
            for name in names.split(","):
                name = name.strip()
                if name == "wire":
                    continue
                name = name.replace("wire ", "").strip()
                if not re.fullmatch(IDENTIFIER, name):
                    raise ConversionError(f"line {line}: cannot parse declaration '{statement[:60]}'")
                if words[0] in DIRECTIONS:
                    if name not in current["ports"]:
                        raise ConversionError(f"line {line}: {name} is declared but not a port")
                    current["directions"][name] = words[0]
                else:
                    current["wires"].add(name)
            continue

        match = re.fullmatch(r"(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\((.*)\)",
                             statement, flags=re.S)
        if not match:
            raise ConversionError(f"line {line}: cannot parse statement '{statement[:60]}'")
        cell, instance, body = match.groups()
        current["instances"].append({"line": line, "cell": cell, "name": instance,
                                     "connections": parse_connections(line, instance, body)})

    if current is not None:
        raise ConversionError(f"module {current['name']} has no endmodule")
    if not modules:
        raise ConversionError("no module found")
    if module_name is None:
        if len(modules) != 1:
            raise ConversionError("several modules found, name one with --module")
        return modules[0]
    for module in modules:
        if module["name"] == module_name:
            return module
    raise ConversionError(f"module {module_name} not found")


# ----------------------------------------------------------------------------
#  SPICE writing
# ----------------------------------------------------------------------------

def check_module(module, cell_pins):
    undirected = [port for port in module["ports"] if port not in module["directions"]]
    if undirected:
        raise ConversionError(f"ports without direction: {' '.join(undirected)}")
    known_nets = set(module["ports"]) | module["wires"]
    names = set()
    for instance in module["instances"]:
        line, cell, name = instance["line"], instance["cell"], instance["name"]
        if name in names:
            raise ConversionError(f"line {line}: instance name {name} used twice")
        names.add(name)
        if cell not in cell_pins:
            raise ConversionError(f"line {line}: unknown cell {cell}")
        pins = cell_pins[cell]
        unknown = [pin for pin in instance["connections"] if pin not in pins]
        if unknown:
            raise ConversionError(f"line {line}: {name}: unknown pin {' '.join(unknown)} on {cell}")
        missing = [pin for pin in pins if pin not in instance["connections"]]
        if missing:
            raise ConversionError(f"line {line}: {name}: unconnected pin {' '.join(missing)} on {cell}")
        for pin, net in instance["connections"].items():
            if net not in known_nets:
                raise ConversionError(f"line {line}: {name}: net {net} on pin {pin} is not declared")


def add_supplies(module, cell_pins, power, ground):
    """Add supply ports and tie the kit cells' unconnected well and rail pins.

    The flow writes its netlist without power pins. The supplies become the
    first two ports of the subcircuit.
    """
    for net in (power, ground):
        if net in module["ports"] or net in module["wires"]:
            raise ConversionError(f"supply {net} is already a net of {module['name']}")
    if power == ground:
        raise ConversionError("power and ground supplies must differ")
    supplied = dict(module)
    supplied["ports"] = [power, ground] + module["ports"]
    supplied["directions"] = dict(module["directions"], **{power: "inout", ground: "inout"})
    supplied["instances"] = []
    for instance in module["instances"]:
        connections = dict(instance["connections"])
        for pin in cell_pins.get(instance["cell"], []):
            if pin in POWER_PINS:
                connections.setdefault(pin, power)
            elif pin in GROUND_PINS:
                connections.setdefault(pin, ground)
        supplied["instances"].append(dict(instance, connections=connections))
    return supplied


def order_ports(module, ports):
    if sorted(ports) != sorted(module["ports"]):
        raise ConversionError(f"port order {' '.join(ports)} does not match the ports "
                              f"{' '.join(module['ports'])} of {module['name']}")
    return dict(module, ports=list(ports))


def to_spice(module, cell_pins, source_name, supplies=None, ports=None):
    if supplies:
        module = add_supplies(module, cell_pins, *supplies)
    if ports:
        module = order_ports(module, ports)
    check_module(module, cell_pins)
    lines = [f"* {module['name']} from {source_name}",
             f".subckt {module['name']} {' '.join(module['ports'])}"]
    for instance in module["instances"]:
        nets = [instance["connections"][pin] for pin in cell_pins[instance["cell"]]]
        lines.append(f"X{instance['name']} {' '.join(nets)} {instance['cell']}")
    lines.append(f".ends {module['name']}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a structural Verilog module to SPICE.")
    parser.add_argument("verilog")
    parser.add_argument("-o", "--output", help="output file (default build/logic/<module>.spice)")
    parser.add_argument("--module", help="module to convert when the file holds several")
    parser.add_argument("--library", help="kit cell SPICE library (default from PDK_ROOT)")
    parser.add_argument("--supplies", nargs=2, metavar=("POWER", "GROUND"),
                        help="add supply ports and tie the cells' power pins to them")
    parser.add_argument("--ports", help="port order of the subcircuit, space separated")
    arguments = parser.parse_args(argv)

    try:
        library = arguments.library or default_library()
        cell_pins = read_cell_pins(library)
        with open(arguments.verilog) as handle:
            module = parse_module(handle.read(), arguments.module)
        ports = arguments.ports.split() if arguments.ports else None
        text = to_spice(module, cell_pins, os.path.basename(arguments.verilog), arguments.supplies, ports)
    except (ConversionError, OSError) as error:
        print(f"v2spice: {arguments.verilog}: {error}", file=sys.stderr)
        return 1

    output = arguments.output or os.path.join("build", "logic", module["name"] + ".spice")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write(text)
    print(f"v2spice: wrote {output} ({len(module['instances'])} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
