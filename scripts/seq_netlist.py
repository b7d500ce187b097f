#!/usr/bin/env python3
"""Turn the sequencer's gate-level Verilog into a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys

CELL_FILE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = {"VDD": "vlogic", "VSS": "vss"}

# Wire load estimate, used when no SPEF is given: about 1 fF of routing per net plus
# 0.5 fF for each pin it reaches (Metal1/Metal2 near 0.1 fF/um, a 2000 um2 block, about
# 5 um of wire per extra pin), so a two-pin net gets 2 fF and the clock net about 15 fF.
WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 0.5

# An instance that connects no signal touches only the supplies (fill, tap, decap), and the
# benches' ideal vlogic makes a decap's charge moot, so such instances are left out and counted
# in a comment. A cell without a subcircuit is left out only if its name also marks it as
# physical-only. Antenna diodes have a signal pin and stay, because their junctions load the net.
PHYSICAL_ONLY = re.compile(r"fill|decap|tap|endcap", re.I)

SPEF_UNITS = {"PF": 1e3, "FF": 1.0, "NF": 1e6}  # to fF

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


# SPEF READER
def spef_unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Total capacitance in fF of every *D_NET, by unescaped net name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read SPEF {path}: {error.strerror}")

    if not lines or not lines[0].startswith("*SPEF"):
        raise NetlistError(f"{path}: not a SPEF file (no *SPEF line first)")

    scale = None
    name_map = {}
    caps = {}
    section = None
    open_net = None
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("//"):
            continue
        words = line.split()
        keyword = words[0]

        if keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                raise NetlistError(f"{path}:{number}: cannot read '{line}'")
            try:
                scale = float(words[1]) * SPEF_UNITS[words[2].upper()]
            except ValueError:
                raise NetlistError(f"{path}:{number}: cannot read '{line}'")
        elif keyword in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            if open_net is not None:
                raise NetlistError(f"{path}:{number}: {keyword} inside net '{open_net}' (no *END)")
            section = keyword
        elif keyword == "*D_NET":
            if open_net is not None:
                raise NetlistError(f"{path}:{number}: *D_NET inside net '{open_net}' (no *END)")
            if scale is None:
                raise NetlistError(f"{path}:{number}: *D_NET before *C_UNIT")
            if len(words) != 3:
                raise NetlistError(f"{path}:{number}: cannot read '{line}'")
            name = words[1]
            if name.startswith("*"):
                if name not in name_map:
                    raise NetlistError(f"{path}:{number}: '{name}' is not in the name map")
                name = name_map[name]
            name = spef_unescape(name)
            try:
                total = float(words[2])
            except ValueError:
                raise NetlistError(f"{path}:{number}: cannot read '{line}'")
            if name in caps:
                raise NetlistError(f"{path}:{number}: net '{name}' appears twice")
            caps[name] = total * scale
            open_net = name
            section = "net"
            summed = 0.0
        elif keyword == "*END":
            if open_net is None:
                raise NetlistError(f"{path}:{number}: *END without *D_NET")
            # the total must equal the sum of the net's own ground and coupling entries
            if abs(summed * scale - caps[open_net]) > 1e-3 * caps[open_net] + 1e-6:
                raise NetlistError(f"{path}:{number}: net '{open_net}' totals {caps[open_net]:g} fF "
                                   f"but its *CAP entries add up to {summed * scale:g} fF")
            open_net = None
            section = None
        elif open_net is not None and keyword in ("*CONN", "*CAP", "*RES"):
            section = keyword
        elif section == "*CAP":
            try:
                if len(words) not in (3, 4):
                    raise ValueError
                int(words[0])
                summed += float(words[-1])
            except ValueError:
                raise NetlistError(f"{path}:{number}: cannot read capacitance '{line}'")
        elif section == "*NAME_MAP" and re.fullmatch(r"\*\d+", keyword):
            if len(words) != 2:
                raise NetlistError(f"{path}:{number}: cannot read '{line}'")
            name_map[keyword] = words[1]
        elif section in ("*CONN", "*RES"):
            pass
        elif section in ("*PORTS", "*POWER_NETS", "*GROUND_NETS") and not keyword.startswith("*"):
            pass
        elif keyword.startswith("*") and open_net is None:
            section = None
        else:
            raise NetlistError(f"{path}:{number}: cannot read '{line}'")

    if open_net is not None:
        raise NetlistError(f"{path}: net '{open_net}' has no *END (file cut short?)")
    if not caps:
        raise NetlistError(f"{path}: no *D_NET found")
    return caps


# SPICE WRITER
def spice_name(net):
    name = net.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_keys(module):
    """Every declared bit by its plain name, as SPEF spells it once unescaped."""
    keys = {}
    for name, bits in module.widths.items():
        plain = name[1:] if name.startswith("\\") else name
        pairs = [(plain, name)] if bits is None else [(f"{plain}[{i}]", f"{name}[{i}]") for i in bits]
        for key, bit in pairs:
            if key in keys:
                raise NetlistError(f"nets '{keys[key]}' and '{bit}' have the same name in SPEF")
            keys[key] = bit
    return keys


def order_ports(module, order):
    """Put the module's ports in the given order, which must name each of them once."""
    if sorted(order) != sorted(module.ports):
        missing = sorted(set(module.ports) - set(order))
        unknown = sorted(set(order) - set(module.ports))
        repeated = sorted({port for port in order if order.count(port) > 1})
        raise NetlistError(f"port order does not match the module: missing {missing}, "
                           f"unknown {unknown}, repeated {repeated}")
    module.ports = list(order)


def build_spice(module, cell_ports, source_name, subckt_name=None, spef=None, spef_name=None):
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
    instance_names = {}
    left_out = {}
    for line, cell, instance, pins in module.instances:
        supply_only = cell in cell_ports and all(pin in SUPPLY_PINS for pin in cell_ports[cell])
        if not pins and (supply_only or cell not in cell_ports and PHYSICAL_ONLY.search(cell)):
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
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
        element = "x" + spice_name(instance)
        if element.lower() in instance_names:
            raise NetlistError(f"line {line}: instance {instance} clashes with "
                               f"{instance_names[element.lower()]} as SPICE element '{element}'")
        instance_names[element.lower()] = instance
        lines.append(" ".join([element] + nodes + [cell]))

    for name in header:
        pin_count[name] = pin_count.get(name, 0) + 1

    loads = {}
    if spef is None:
        for name in pin_count:
            if pin_count[name] >= 2:
                loads[name] = WIRE_BASE_FF + WIRE_PER_PIN_FF * pin_count[name]
    else:
        keys = net_keys(module)
        for net, cap in spef.items():
            if net not in keys:
                raise NetlistError(f"SPEF net '{net}' is not in the netlist")
            name = node(keys[net])
            loads[name] = loads.get(name, 0.0) + cap
        for name in pin_count:
            if pin_count[name] >= 2 and name not in loads:
                raise NetlistError(f"net '{name}' has no parasitics in the SPEF")

    out = [
        f"* generated by scripts/seq_netlist.py from {source_name}, do not edit",
        f".subckt {subckt_name or module.name} {' '.join(header)} vlogic vss",
    ]
    out.extend(lines)
    if left_out:
        counts = ", ".join(f"{left_out[cell]} {cell}" for cell in sorted(left_out))
        out.append(f"* left out, no signal pin: {counts}")
    out.append("")
    if spef is None:
        out.append("* wire loads")
    else:
        out.append(f"* wire loads, ground and coupling capacitance from {spef_name}")
    for name in sorted(loads):
        if loads[name] > 0:
            out.append(f"cw_{name} {name} vss {loads[name]:.4g}f")
    out.append(".ends")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="flat gate-level Verilog")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    parser.add_argument("--cells", help="SPICE cell file (default: the kit's sg13g2_stdcell.spice under $PDK_ROOT)")
    parser.add_argument("--spef", help="extracted parasitics: each net's total capacitance replaces the estimate")
    parser.add_argument("--ports", help="the subcircuit's port order, separated by spaces (default: the module's)")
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
        if args.ports is not None:
            order_ports(module, args.ports.split())
        spef = read_spef(args.spef) if args.spef else None
        spice = build_spice(module, cell_ports, args.verilog, spef=spef, spef_name=args.spef)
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
