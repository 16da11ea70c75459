# ==============================================================================
# gates.py    Gate-level Verilog to transistor-level SPICE
# ==============================================================================
"""Turn Yosys's gate-level netlist of sky130_fd_sc_hd cells into a SPICE subcircuit.

Pin order comes from each cell's .subckt line in the kit's SPICE, because the
Liberty order that Yosys's own write_spice follows differs from it.
"""

import os
import re
import sys
from dataclasses import dataclass, field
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
# Verilog tokens
# ------------------------------------------------------------------------------
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
""", re.VERBOSE)


@dataclass
class Token:
    kind: str
    text: str
    line: int


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", lambda match: "\n" * match.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:].splitlines()[0][:40]
            raise NetlistError(f"line {line}: cannot parse '{snippet}'")
        if match.lastgroup != "space":
            word = match.group()
            if match.lastgroup == "escaped":
                word = word[1:]
            tokens.append(Token(match.lastgroup, word, line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


# ------------------------------------------------------------------------------
# Verilog structure
# ------------------------------------------------------------------------------
@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Module:
    name: str
    ports: list
    ranges: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return None
        return self.tokens[self.index]

    def line(self):
        token = self.peek() or (self.tokens[-1] if self.tokens else None)
        return token.line if token else 0

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is None:
            raise NetlistError(f"line {self.line()}: netlist ends early")
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            want = text if text is not None else kind
            raise NetlistError(f"line {token.line}: expected {want}, found '{token.text}'")
        self.index += 1
        return token

    def identifier(self):
        token = self.peek()
        if token is None or token.kind not in ("name", "escaped"):
            found = token.text if token else "the end"
            raise NetlistError(f"line {self.line()}: expected a name, found '{found}'")
        self.index += 1
        return token.text

    def number(self):
        return int(self.take(kind="number").text)

    # expressions are kept as nested tuples and expanded to bits later
    def expression(self):
        token = self.peek()
        if token is None:
            raise NetlistError(f"line {self.line()}: netlist ends early")
        if token.text == "{":
            self.take("{")
            parts = [self.expression()]
            while self.peek() is not None and self.peek().text == ",":
                self.take(",")
                parts.append(self.expression())
            self.take("}")
            return ("concat", parts)
        if token.kind == "constant":
            self.index += 1
            return ("constant", token.text, token.line)
        name = self.identifier()
        if self.peek() is not None and self.peek().text == "[":
            self.take("[")
            high = self.number()
            low = high
            if self.peek() is not None and self.peek().text == ":":
                self.take(":")
                low = self.number()
            self.take("]")
            return ("select", name, high, low, token.line)
        return ("net", name, token.line)

    def module(self):
        self.take("module")
        name = self.identifier()
        ports = []
        self.take("(")
        if self.peek() is not None and self.peek().text != ")":
            ports.append(self.identifier())
            while self.peek() is not None and self.peek().text == ",":
                self.take(",")
                ports.append(self.identifier())
        self.take(")")
        self.take(";")
        module = Module(name, ports)

        while True:
            token = self.peek()
            if token is None:
                raise NetlistError(f"line {self.line()}: no endmodule")
            if token.text == "endmodule":
                self.take("endmodule")
                return module
            if token.text in ("input", "output", "inout", "wire", "reg"):
                self.declaration(module)
            elif token.text == "assign":
                self.take("assign")
                left = self.expression()
                self.take("=")
                right = self.expression()
                self.take(";")
                module.assigns.append((left, right, token.line))
            elif token.kind in ("name", "escaped"):
                module.instances.append(self.instance())
            else:
                raise NetlistError(f"line {token.line}: cannot parse '{token.text}'")

    def declaration(self, module):
        keyword = self.take()
        following = self.peek()
        if keyword.text in ("input", "output", "inout") and following \
                and following.text in ("wire", "reg"):
            self.take()
        bounds = None
        if self.peek() is not None and self.peek().text == "[":
            self.take("[")
            high = self.number()
            self.take(":")
            low = self.number()
            self.take("]")
            bounds = (high, low)
        while True:
            name = self.identifier()
            known = module.ranges.get(name, bounds)
            if known != bounds:
                raise NetlistError(f"line {keyword.line}: {name} declared with two widths")
            module.ranges[name] = bounds
            if self.peek() is not None and self.peek().text == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def instance(self):
        start = self.peek().line
        cell = self.identifier()
        name = self.identifier()
        pins = {}
        self.take("(")
        while self.peek() is not None and self.peek().text == ".":
            self.take(".")
            pin = self.identifier()
            self.take("(")
            if self.peek() is not None and self.peek().text == ")":
                connection = None
            else:
                connection = self.expression()
            self.take(")")
            if pin in pins:
                raise NetlistError(f"line {start}: pin {pin} of {name} connected twice")
            pins[pin] = connection
            if self.peek() is not None and self.peek().text == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        return Instance(cell, name, pins, start)


def parse_verilog(text):
    parser = Parser(tokenize(text))
    modules = []
    while parser.peek() is not None:
        modules.append(parser.module())
    if len(modules) != 1:
        raise NetlistError(f"expected one flattened module, found {len(modules)}")
    return modules[0]


# ------------------------------------------------------------------------------
# Bits
# ------------------------------------------------------------------------------
def bus_bits(name, bounds):
    if bounds is None:
        return [name]
    high, low = bounds
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def constant_bits(text, line):
    width, value = text.split("'")
    base = {"b": 2, "h": 16, "d": 10, "o": 8}[value[0].lower()]
    digits = value[1:].replace("_", "")
    if re.search(r"[xXzZ]", digits):
        raise NetlistError(f"line {line}: undefined constant {text}")
    number = int(digits, base)
    width = int(width) if width else 32
    return [str((number >> bit) & 1) for bit in range(width - 1, -1, -1)]


def expand(module, expression):
    kind = expression[0]
    if kind == "concat":
        return [bit for part in expression[1] for bit in expand(module, part)]
    if kind == "constant":
        return constant_bits(expression[1], expression[2])
    name, line = expression[1], expression[-1]
    if name not in module.ranges:
        raise NetlistError(f"line {line}: {name} is not declared")
    bounds = module.ranges[name]
    if kind == "net":
        return bus_bits(name, bounds)
    high, low = expression[2], expression[3]
    if bounds is None:
        raise NetlistError(f"line {line}: {name} is not a bus")
    top, bottom = max(bounds), min(bounds)
    if not (bottom <= high <= top and bottom <= low <= top):
        raise NetlistError(f"line {line}: {name}[{high}:{low}] is outside the bus")
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def spice_name(bit):
    match = re.fullmatch(r"(.*)\[(\d+)\]", bit)
    if match:
        bit = f"{match.group(1)}_{match.group(2)}"
    return re.sub(r"[^A-Za-z0-9_]", "_", bit)


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
def resolve_nets(module, port_bits):
    """Map every bit to its SPICE node, joining assigned bits as aliases."""
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right, line in module.assigns:
        left_bits, right_bits = expand(module, left), expand(module, right)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"line {line}: assign of {len(right_bits)} bits to {len(left_bits)}")
        for one, other in zip(left_bits, right_bits):
            parent[find(one)] = find(other)

    groups = {}
    for bit in list(parent):
        groups.setdefault(find(bit), []).append(bit)

    nodes = {}
    for members in groups.values():
        ports = sorted(bit for bit in members if bit in port_bits)
        constants = sorted(bit for bit in members if bit in CONSTANT_NETS)
        fixed = [spice_name(bit) for bit in ports] + [CONSTANT_NETS[bit] for bit in constants]
        if len(fixed) > 1:
            raise NetlistError(f"{' and '.join(fixed)} are joined by assigns, which SPICE can "
                               "only express with a 0 V source (insert a buffer or tie cell)")
        if fixed:
            node = fixed[0]
        else:
            # prefer a named wire over one that Yosys numbered
            node = spice_name(sorted(members, key=lambda bit: (bit.startswith("_"), bit))[0])
        for bit in members:
            nodes[bit] = node
    return nodes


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


def convert(text, pin_table, source=None):
    module = parse_verilog(text)

    # subcircuit ports, buses MSB first, then the supplies
    port_bits = []
    for port in module.ports:
        if port not in module.ranges:
            raise NetlistError(f"port {port} has no direction or width")
        port_bits.extend(bus_bits(port, module.ranges[port]))
    port_names = [spice_name(bit) for bit in port_bits] + ["vdd", "vss"]
    if len(set(port_names)) != len(port_names):
        raise NetlistError(f"port names collide in SPICE: {port_names}")
    nodes = resolve_nets(module, set(port_bits))

    def node_of(bit):
        if bit in CONSTANT_NETS:
            return nodes.get(bit, CONSTANT_NETS[bit])
        return nodes.get(bit, spice_name(bit))

    # named nets must stay distinct once spelled for SPICE
    spelled = {}
    for name, bounds in module.ranges.items():
        for bit in bus_bits(name, bounds):
            other = spelled.setdefault(spice_name(bit), bit)
            if other != bit:
                raise NetlistError(f"nets {other} and {bit} are both {spice_name(bit)} in SPICE")
    for rail in ("vdd", "vss"):
        if rail in spelled:
            raise NetlistError(f"net {spelled[rail]} would merge with the supply {rail}")

    lines = []
    instance_names = set()
    for instance in module.instances:
        where = f"line {instance.line}: {instance.name} ({instance.cell})"
        if instance.cell not in pin_table:
            raise NetlistError(f"{where}: unknown cell")
        cell_pins = pin_table[instance.cell]
        for pin in instance.pins:
            if pin not in cell_pins:
                raise NetlistError(f"{where}: the cell has no pin {pin}")
            if pin in SUPPLY_NETS:
                raise NetlistError(f"{where}: supply pin {pin} is connected in the Verilog")

        connections = []
        for pin in cell_pins:
            if pin in SUPPLY_NETS:
                connections.append(SUPPLY_NETS[pin])
                continue
            expression = instance.pins.get(pin)
            if expression is None:
                if pin in OPEN_OUTPUTS.get(instance.cell, set()):
                    connections.append(spice_name(f"{instance.name}_{pin}"))
                    continue
                raise NetlistError(f"{where}: pin {pin} is not connected")
            bits = expand(module, expression)
            if len(bits) != 1:
                raise NetlistError(f"{where}: pin {pin} is given {len(bits)} bits")
            connections.append(node_of(bits[0]))

        name = "x" + spice_name(instance.name)
        if name.lower() in instance_names:
            raise NetlistError(f"{where}: instance name {name} is used twice")
        instance_names.add(name.lower())
        lines.extend(wrap([name] + connections + [instance.cell]))

    banner = "* " + "=" * 78
    header = [
        banner,
        f"* {module.name}.spice    {module.name} as sky130_fd_sc_hd cells",
        banner,
        "* Generated by python/weilo/gates.py from the synthesised netlist"
        + (f" {source}." if source else "."),
        "",
    ]
    body = wrap([".subckt", module.name] + port_names)
    return "\n".join(header + body + lines + [f".ends {module.name}", ""])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) not in (2, 3):
        print("usage: python3 -m weilo.gates NETLIST.v OUTPUT.spice [CELLS.spice]", file=sys.stderr)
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
