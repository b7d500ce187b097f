#!/usr/bin/env python3
"""Turn the Yosys gate-level Verilog of the sequencer into a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys

CELL_FILE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = {"VDD": "vlogic", "VSS": "vss"}

# Wire load estimate: about 1 fF of routing per net plus 0.5 fF for each pin it
# reaches (Metal1/Metal2 near 0.1 fF/um, a 2000 um2 block, about 5 um of wire per
# extra pin), so a two-pin net gets 2 fF and the clock net about 15 fF.
WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 0.5

IDENTIFIER = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
NET_REF = re.compile(r"^(" + IDENTIFIER + r")\s*(?:\[\s*(\d+)\s*\])?$")
DECLARATION = re.compile(r"^(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)$", re.S)
MODULE = re.compile(r"^module\s+(" + IDENTIFIER + r")\s*\((.*)\)$", re.S)
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$", re.S)
INSTANCE = re.compile(r"^(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\((.*)\)$", re.S)
PIN = re.compile(r"^\.(" + IDENTIFIER + r")\s*\((.*)\)$", re.S)


class NetlistError(Exception):
    pass


# CELL FILE
def read_cell_ports(path):
    """Port order of every .subckt in a SPICE cell file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell file {path}: {error.strerror}")

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            pins = [word for word in words[2:] if "=" not in word]
            ports[words[1]] = pins
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


# VERILOG READER
def strip_comments(text):
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))

    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", blank, text, flags=re.S)
    text = re.sub(r"//[^\n]*", blank, text)
    return text


def statements(text):
    """Split the source into (line, statement) pairs at top-level semicolons."""
    text = strip_comments(text)
    result = []
    start = 0
    line = 1
    start_line = 1
    depth = 0
    index = 0
    while index < len(text):
        char = text[index]
        if char == "\\":
            # escaped identifiers end at white space and may contain ; or (
            end = index
            while end < len(text) and not text[end].isspace():
                end += 1
            index = end
            continue
        if char == "\n":
            line += 1
        elif char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        elif char == ";" and depth == 0:
            body = text[start:index]
            result.append((start_line + body[: len(body) - len(body.lstrip())].count("\n"), body.strip()))
            start = index + 1
            start_line = line
        index += 1

    if text[start:].split() != ["endmodule"]:
        raise NetlistError(f"line {start_line}: expected endmodule after the last statement")
    return result


def split_top_level(text, separator=","):
    parts = []
    depth = 0
    current = ""
    for char in text:
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        if char == separator and depth == 0:
            parts.append(current)
            current = ""
        else:
            current += char
    parts.append(current)
    return [part.strip() for part in parts]


class Module:
    def __init__(self):
        self.name = None
        self.ports = []
        self.directions = {}
        self.widths = {}  # name -> list of bit indices, None for a scalar
        self.instances = []  # (line, cell, name, {pin: net})
        self.assigns = []  # (line, left, right)

    def declare(self, line, kind, msb, lsb, names):
        for name in split_top_level(names):
            if not re.fullmatch(IDENTIFIER, name):
                raise NetlistError(f"line {line}: bad name '{name}' in {kind} declaration")
            bits = None
            if msb is not None:
                high, low = int(msb), int(lsb)
                step = -1 if high >= low else 1
                bits = list(range(high, low + step, step))
            if name in self.widths and self.widths[name] != bits:
                raise NetlistError(f"line {line}: '{name}' declared with two widths")
            self.widths[name] = bits
            if kind != "wire":
                self.directions[name] = kind

    def bit(self, line, text):
        """A net name for one bit; fails on constants, concatenations and unknown bits."""
        text = text.strip()
        if re.fullmatch(r"\d*'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+", text):
            raise NetlistError(f"line {line}: constant '{text}' has no cell to drive it (tie cells missing)")
        match = NET_REF.match(text)
        if not match:
            raise NetlistError(f"line {line}: cannot map net expression '{text}'")
        name, index = match.group(1), match.group(2)
        if name not in self.widths:
            raise NetlistError(f"line {line}: net '{name}' is not declared")
        bits = self.widths[name]
        if index is None:
            if bits is not None:
                raise NetlistError(f"line {line}: bus '{name}' used where one bit is needed")
            return name
        if bits is None:
            raise NetlistError(f"line {line}: '{name}' is not a bus, so '{text}' is unknown")
        if int(index) not in bits:
            raise NetlistError(f"line {line}: bus bit '{text}' is outside '{name}'")
        return f"{name}[{int(index)}]"


def parse_verilog(text):
    module = None
    for line, statement in statements(text):
        if not statement:
            continue
        if statement.startswith("endmodule"):
            raise NetlistError(f"line {line}: more than one module (flatten the design)")

        match = MODULE.match(statement)
        if match:
            if module is not None:
                raise NetlistError(f"line {line}: more than one module (flatten the design)")
            module = Module()
            module.name = match.group(1)
            module.ports = [port for port in split_top_level(match.group(2)) if port]
            continue
        if module is None:
            raise NetlistError(f"line {line}: statement before module header: '{statement[:40]}'")

        match = DECLARATION.match(statement)
        if match:
            module.declare(line, *match.groups())
            continue

        match = ASSIGN.match(statement)
        if match:
            module.assigns.append((line, match.group(1), match.group(2)))
            continue

        match = INSTANCE.match(statement)
        if match and match.group(1) not in ("module", "assign", "input", "output", "wire"):
            pins = {}
            body = match.group(3).strip()
            for item in split_top_level(body) if body else []:
                pin = PIN.match(item)
                if not pin:
                    raise NetlistError(f"line {line}: only named port connections are mapped, got '{item}'")
                if pin.group(1) in pins:
                    raise NetlistError(f"line {line}: pin {pin.group(1)} connected twice")
                pins[pin.group(1)] = pin.group(2).strip()
            module.instances.append((line, match.group(1), match.group(2), pins))
            continue

        raise NetlistError(f"line {line}: cannot parse '{statement[:60]}'")

    if module is None:
        raise NetlistError("no module found")
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port '{port}' has no direction declaration")
    return module


# NET ALIASES
def port_bits(module):
    names = []
    for port in module.ports:
        bits = module.widths[port]
        names.extend([port] if bits is None else [f"{port}[{index}]" for index in bits])
    return names


def resolve_assigns(module):
    """Map every bit to one representative, preferring a port bit."""
    ports = set(port_bits(module))
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for line, left, right in module.assigns:
        left_bit = module.bit(line, left)
        right_bit = module.bit(line, right)
        a, b = find(left_bit), find(right_bit)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"line {line}: assign joins ports '{a}' and '{b}', which a subcircuit cannot express")
        if a in ports:
            parent[b] = a
        else:
            parent[a] = b
    return find


# SPICE WRITER
def spice_name(net):
    name = net.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def build_spice(module, cell_ports, source_name, subckt_name=None):
    find = resolve_assigns(module)

    names = {}
    used = {}

    def node(net):
        net = find(net)
        if net not in names:
            name = spice_name(net)
            key = name.lower()
            if key in used and used[key] != net or key in ("vlogic", "vss", "0"):
                raise NetlistError(f"net '{net}' clashes with '{used.get(key, key)}' as SPICE node '{name}'")
            used[key] = net
            names[net] = name
        return names[net]

    header = [node(bit) for bit in port_bits(module)]
    pin_count = {}
    lines = []
    for line, cell, instance, pins in module.instances:
        if cell not in cell_ports:
            raise NetlistError(f"line {line}: unknown cell '{cell}' (instance {instance})")
        order = cell_ports[cell]
        for pin in pins:
            if pin not in order or pin in SUPPLY_PINS:
                raise NetlistError(f"line {line}: cell {cell} has no signal pin '{pin}' (instance {instance})")
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in pins:
                raise NetlistError(f"line {line}: pin {pin} of {cell} is not connected (instance {instance})")
            if not pins[pin]:
                raise NetlistError(f"line {line}: pin {pin} of {cell} is left open (instance {instance})")
            name = node(module.bit(line, pins[pin]))
            pin_count[name] = pin_count.get(name, 0) + 1
            nodes.append(name)
        lines.append(" ".join(["x" + spice_name(instance)] + nodes + [cell]))

    for name in header:
        pin_count[name] = pin_count.get(name, 0) + 1

    out = [
        f"* generated by scripts/seq_netlist.py from {source_name}, do not edit",
        f".subckt {subckt_name or module.name} {' '.join(header)} vlogic vss",
    ]
    out.extend(lines)
    out.append("")
    out.append("* wire loads")
    for name in sorted(pin_count):
        if pin_count[name] < 2:
            continue
        load = WIRE_BASE_FF + WIRE_PER_PIN_FF * pin_count[name]
        out.append(f"cw_{name} {name} vss {load:g}f")
    out.append(".ends")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level Verilog written by Yosys")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    parser.add_argument("--cells", help="SPICE cell file (default: the kit's sg13g2_stdcell.spice under $PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        cells = args.cells
        if cells is None:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set and no --cells file was given")
            cells = os.path.join(os.environ["PDK_ROOT"], CELL_FILE)
        cell_ports = read_cell_ports(cells)
        try:
            with open(args.verilog) as handle:
                text = handle.read()
        except OSError as error:
            raise NetlistError(f"cannot read {args.verilog}: {error.strerror}")
        module = parse_verilog(text)
        spice = build_spice(module, cell_ports, args.verilog)
    except NetlistError as error:
        print(f"seq_netlist: {args.verilog}: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(args.spice)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.spice, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
