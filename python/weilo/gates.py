# ==============================================================================
# gates.py    Yosys JSON netlist to transistor-level SPICE
# ==============================================================================
"""Turn Yosys's netlist of sky130_fd_sc_hd cells, written with write_json, into a
SPICE subcircuit.

Pin order comes from each cell's .subckt line in the kit's SPICE, because the
Liberty order that Yosys's own write_spice follows differs from it.
"""

import json
import os
import re
import sys
from pathlib import Path


class NetlistError(ValueError):
    pass


SUPPLY_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT_NETS = {"0": "vss", "1": "vdd"}

# tie cell outputs are resistors to a rail, so an unused one may stay open
OPEN_OUTPUTS = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LINE_WIDTH = 80


# ------------------------------------------------------------------------------
# Kit pin table
# ------------------------------------------------------------------------------
def read_subckt_pins(text):
    """Pin lists of every .subckt in a SPICE text, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    pins = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"unnamed .subckt line: {line.strip()}")
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError("no .subckt line in the cell library")
    return pins


def kit_pin_table(path=None):
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise NetlistError("PDK_ROOT is not set, so the kit's cell SPICE cannot be found")
        path = Path(root) / KIT_CELLS
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such cell library")
    return read_subckt_pins(path.read_text())


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
def spice_name(name):
    match = re.fullmatch(r"(.*)\[(\d+)\]", name)
    if match:
        name = f"{match.group(1)}_{match.group(2)}"
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_names(name, net):
    """(bit, name) pairs of a port or net, left to right as Verilog declares it."""
    bits = net["bits"]
    if len(bits) == 1:
        return [(bits[0], name)]
    offset = net.get("offset", 0)
    width = len(bits)

    # Yosys lists bits from the right-hand end; an upto range counts down from there
    def index(position):
        return offset + (width - 1 - position if net.get("upto", 0) else position)
    return [(bits[position], f"{name}[{index(position)}]") for position in reversed(range(width))]


def top_module(design):
    modules = design.get("modules")
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("no modules in the netlist")
    tops = [name for name, module in modules.items()
            if int(str(module.get("attributes", {}).get("top", "0")), 2)]
    if len(modules) == 1:
        tops = list(modules)
    if len(tops) != 1:
        raise NetlistError(f"cannot tell the top module among {sorted(modules)}")
    return tops[0], modules[tops[0]]


def node_table(module):
    """SPICE node of every bit, and the subcircuit's ports (buses MSB first, then supplies)."""
    nodes = {}
    ports = []
    for port, net in module["ports"].items():
        for bit, name in bit_names(port, net):
            node = spice_name(name)
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is the constant {bit}, which SPICE can only "
                                   "express with a 0 V source (insert a tie cell)")
            if bit in nodes:
                raise NetlistError(f"ports {nodes[bit]} and {node} are one net, which SPICE can "
                                   "only express with a 0 V source (insert a buffer)")
            nodes[bit] = node
            ports.append(node)

    # prefer a named wire over one that Yosys numbered
    named = sorted(module.get("netnames", {}).items(),
                   key=lambda item: (item[1].get("hide_name", 0), item[0].startswith("_"), item[0]))
    for net_name, net in named:
        for bit, name in bit_names(net_name, net):
            if not isinstance(bit, str):
                nodes.setdefault(bit, spice_name(name))

    spelled = {}
    for bit, node in nodes.items():
        other = spelled.setdefault(node, bit)
        if other != bit:
            raise NetlistError(f"two nets are both {node} in SPICE")
    for rail in ("vdd", "vss"):
        if rail in spelled:
            raise NetlistError(f"net {rail} would merge with the supply")
    return nodes, ports + ["vdd", "vss"]


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
def wrap(words, indent="+ "):
    lines = []
    current = ""
    for word in words:
        if current and len(current) + 1 + len(word) > LINE_WIDTH:
            lines.append(current)
            current = indent + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return lines


def instance_line(name, cell, pin_table, nodes):
    where = f"{name} ({cell['type']})"
    if cell["type"] not in pin_table:
        raise NetlistError(f"{where}: unknown cell")
    cell_pins = pin_table[cell["type"]]
    connections = cell["connections"]
    for pin in connections:
        if pin not in cell_pins:
            raise NetlistError(f"{where}: the cell has no pin {pin}")
        if pin in SUPPLY_NETS:
            raise NetlistError(f"{where}: supply pin {pin} is connected in the netlist")

    words = ["x" + spice_name(name)]
    for pin in cell_pins:
        if pin in SUPPLY_NETS:
            words.append(SUPPLY_NETS[pin])
            continue
        bits = connections.get(pin)
        if not bits:
            if pin in OPEN_OUTPUTS.get(cell["type"], set()):
                words.append(spice_name(f"{name}_{pin}"))
                continue
            raise NetlistError(f"{where}: pin {pin} is not connected")
        if len(bits) != 1:
            raise NetlistError(f"{where}: pin {pin} is given {len(bits)} bits")
        bit = bits[0]
        if isinstance(bit, str):
            if bit not in CONSTANT_NETS:
                raise NetlistError(f"{where}: pin {pin} is the undefined constant {bit}")
            words.append(CONSTANT_NETS[bit])
        else:
            words.append(nodes[bit])
    return wrap(words + [cell["type"]])


def convert(text, pin_table, source=None):
    try:
        design = json.loads(text)
        name, module = top_module(design)
        nodes, ports = node_table(module)
        lines = []
        instances = set()
        for cell_name, cell in module.get("cells", {}).items():
            instance = "x" + spice_name(cell_name)
            if instance.lower() in instances:
                raise NetlistError(f"instance name {instance} is used twice")
            instances.add(instance.lower())
            lines.extend(instance_line(cell_name, cell, pin_table, nodes))
    except json.JSONDecodeError as error:
        raise NetlistError(f"not a JSON netlist ({error})") from None
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        if isinstance(error, NetlistError):
            raise
        raise NetlistError(f"malformed netlist ({error!r})") from None

    banner = "* " + "=" * 78
    header = [
        banner,
        f"* {name}.spice    {name} as sky130_fd_sc_hd cells",
        banner,
        "* Generated by python/weilo/gates.py from the synthesised netlist"
        + (f" {source}." if source else "."),
        "",
    ]
    body = wrap([".subckt", name] + ports)
    return "\n".join(header + body + lines + [f".ends {name}", ""])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) not in (2, 3):
        print("usage: python3 -m weilo.gates NETLIST.json OUTPUT.spice [CELLS.spice]",
              file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no such netlist")
        pins = kit_pin_table(arguments[2] if len(arguments) == 3 else None)
        spice = convert(source.read_text(), pins, source=source.as_posix())
    except NetlistError as problem:
        print(f"gates: {source}: {problem}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
