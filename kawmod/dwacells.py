"""kawmod_dwa's routed netlist as a SPICE subcircuit of the kit's standard cells.

    python3 -m kawmod.dwacells ROUTED_VERILOG OUTPUT_SPICE
"""

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

TOP = "kawmod_dwa"
SUPPLIES = ("VDD", "VSS")

# pins that may be left open, because the cells drive them
OUTPUT_PINS = {"Q", "Q_N", "X", "Y", "L_HI", "L_LO"}


class NetlistError(ValueError):
    pass


def cell_library():
    """The kit's standard-cell SPICE, where it lies."""
    if not os.environ.get("PDK_ROOT"):
        raise NetlistError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


@dataclass
class Cells:
    ports: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)


def read_cells(text):
    """Port order and device count of every subcircuit in a SPICE library."""
    cells = Cells()
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells.ports[name] = [word for word in words[2:] if "=" not in word]
            cells.devices[name] = 0
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] in "mx":
            cells.devices[name] += 1
    return cells


@dataclass
class Module:
    name: str
    ports: list
    instances: list
    joins: list


def _statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\bendmodule\b", "endmodule;", text)
    return [statement.strip() for statement in text.split(";") if statement.strip()]


def _identifier(text):
    """A Verilog name or bit select, with an escaped name's backslash and closing space dropped."""
    text = text.strip()
    if text.startswith("\\"):
        return text[1:].split()[0]
    if not re.fullmatch(r"[A-Za-z_][\w$]*(\[\d+\])?", text):
        raise NetlistError(f"not a net or bit: {text!r}")
    return text


def _bits(name, width):
    if width is None:
        return [name]
    high, low = width
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def read_verilog(text, top=TOP):
    """The ports (bit by bit, in header order), cell instances and assigns of one flat module."""
    order, widths, instances, joins = [], {}, [], []
    found = False
    for statement in _statements(text):
        if statement.startswith("module "):
            match = re.match(r"module\s+(\S+)\s*\((.*)\)\s*$", statement, re.S)
            if not match:
                raise NetlistError(f"unread module header: {statement[:60]}")
            if match[1] != top:
                continue
            found = True
            order = [_identifier(port) for port in match[2].split(",")]
        elif not found:
            continue
        elif statement.startswith("endmodule"):
            break
        elif re.match(r"(input|output|inout)\b", statement):
            match = re.match(r"(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(.+)$", statement, re.S)
            width = (int(match[2]), int(match[3])) if match[2] else None
            for name in match[4].split(","):
                widths[_identifier(name)] = width
        elif re.match(r"wire\b", statement):
            continue
        elif statement.startswith("assign "):
            left, right = statement[len("assign "):].split("=", 1)
            if re.search(r"'[bdh]", right):
                raise NetlistError(f"a constant needs a tie cell: {statement}")
            joins.append((_identifier(left), _identifier(right)))
        else:
            match = re.match(r"(\w+)\s+(\\\S+\s|\S+)\s*\((.*)\)\s*$", statement, re.S)
            if not match:
                raise NetlistError(f"unread statement: {statement[:60]}")
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*((?:\\\S+\s)|[^)]*?)\s*\)", match[3]):
                pins[pin] = _identifier(net) if net.strip() else None
            instances.append((match[1], _identifier(match[2]), pins))
    if not found:
        raise NetlistError(f"no module {top}")
    missing = [port for port in order if port not in widths]
    if missing:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    ports = [bit for port in order for bit in _bits(port, widths[port])]
    return Module(top, ports, instances, joins)


def _spice_name(name):
    return re.sub(r"[^\w\[\]]", "_", name)


def subcircuit(module, cells):
    """The subcircuit's lines, without the kit's cells."""
    ports = set(module.ports)

    # assigns join nets, and a port names the joined net
    alias = {}

    def root(net):
        while net in alias:
            net = alias[net]
        return net

    for left, right in module.joins:
        left, right = root(left), root(right)
        if left == right:
            continue
        if left in ports and right in ports:
            raise NetlistError(f"assign joins two ports, {left} and {right}")
        if right in ports:
            left, right = right, left
        alias[right] = left

    # The kit's cell netlist reaches every run through signoff's [spice]
    # include, so the committed file names no path of this machine.
    lines = [f"* {module.name}: generated by kawmod/dwacells.py from the routed netlist of flow/flow.sh",
             f".subckt {module.name} {' '.join(_spice_name(port) for port in module.ports)} {' '.join(SUPPLIES)}"]
    names = {}
    for cell, name, pins in module.instances:
        if cell not in cells.ports:
            raise NetlistError(f"{name}: {cell} is not in the cell library")
        nodes = []
        for pin in cells.ports[cell]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pins.get(pin):
                nodes.append(_spice_name(root(pins[pin])))
            elif pin in OUTPUT_PINS:
                nodes.append(_spice_name(f"open_{name}_{pin}"))
            else:
                raise NetlistError(f"{name}: input {pin} of {cell} is not connected")
        unknown = set(pins) - set(cells.ports[cell])
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        instance = "x" + _spice_name(name)
        if instance in names:
            raise NetlistError(f"{name} and {names[instance]} give the same SPICE name")
        names[instance] = name
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
    lines.append(".ends")
    return lines


def read_instances(text):
    """The subcircuit instances of a SPICE file as (subcircuit, instance, nodes, cell), and its includes."""
    found, includes = [], []
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            includes.append(words[1].strip("'\""))
        elif keyword == ".subckt":
            name = words[1]
        elif keyword == ".ends":
            name = None
        elif keyword[0] == "x":
            found.append((name, words[0], words[1:-1], words[-1]))
    return found, includes


def device_count(module, cells):
    return sum(cells.devices[cell] for cell, _, _ in module.instances)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m kawmod.dwacells ROUTED_VERILOG OUTPUT_SPICE", file=sys.stderr)
        return 2
    try:
        cells = read_cells(cell_library().read_text())
        module = read_verilog(Path(argv[0]).read_text())
        lines = subcircuit(module, cells)
    except (NetlistError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text("\n".join(lines) + "\n")
    print(f"dwa_cells = {len(module.instances)}")
    print(f"dwa_devices = {device_count(module, cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
