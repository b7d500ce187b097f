#!/usr/bin/env python3
"""Turn OpenROAD's CDL of the sequencer into a SPICE subcircuit with its nets' extracted capacitance."""

import argparse
import os
import re
import sys

CELL_FILE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = {"VDD": "vlogic", "VSS": "vss"}
SPEF_UNITS = {"PF": 1e3, "FF": 1.0, "NF": 1e6}  # to fF


class NetlistError(Exception):
    pass


def read_lines(path, what):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}")


def joined(lines):
    """(line number, text) with + continuations folded in."""
    cards = []
    for number, raw in enumerate(lines, 1):
        if raw.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + raw[1:])
        else:
            cards.append((number, raw))
    return cards


# CELL FILE
def read_cell_ports(path):
    ports = {}
    for number, line in joined(read_lines(path, "cell file")):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .subckt line without a name")
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


# CDL READER
def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_cdl(path):
    """The one subcircuit of a CDL file: name, ports and (line, instance, nets, master)."""
    name = None
    ports = None
    instances = []
    ended = False
    for number, line in joined(read_lines(path, "CDL")):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].upper()
        if ended:
            raise NetlistError(f"{path}:{number}: '{words[0]}' after .ENDS (one subcircuit expected)")
        if keyword == ".SUBCKT":
            if name is not None:
                raise NetlistError(f"{path}:{number}: .SUBCKT inside .SUBCKT {name}")
            if len(words) < 2:
                raise NetlistError(f"{path}:{number}: .SUBCKT line without a name")
            name = words[1]
            ports = [unescape(word) for word in words[2:]]
        elif keyword == ".ENDS":
            if name is None:
                raise NetlistError(f"{path}:{number}: .ENDS without .SUBCKT")
            ended = True
        elif keyword.startswith("X") and name is not None and len(words) >= 2:
            instances.append((number, unescape(words[0][1:]), [unescape(word) for word in words[1:-1]], words[-1]))
        else:
            raise NetlistError(f"{path}:{number}: cannot parse '{line}'")
    if name is None:
        raise NetlistError(f"{path}: no .SUBCKT found")
    if not ended:
        raise NetlistError(f"{path}: .SUBCKT {name} has no .ENDS (file cut short?)")
    for supply in SUPPLY_PINS:
        if supply not in ports:
            raise NetlistError(f"{path}: .SUBCKT {name} has no {supply} port")
    return name, [port for port in ports if port not in SUPPLY_PINS], instances


# SPEF READER
def read_spef(path):
    """Total capacitance in fF of every *D_NET, by unescaped net name."""
    lines = read_lines(path, "SPEF")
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
            name = unescape(name)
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


# PORT ORDER
def order_ports(ports, order):
    """Ports in the given order, in which a bus name stands for its bits from the highest down."""
    bits = {}
    for port in ports:
        match = re.fullmatch(r"(.+)\[(\d+)\]", port)
        base = match.group(1) if match else port
        bits.setdefault(base, []).append((int(match.group(2)) if match else 0, port))
    missing = sorted(set(bits) - set(order))
    unknown = sorted(set(order) - set(bits))
    repeated = sorted({port for port in order if order.count(port) > 1})
    if missing or unknown or repeated:
        raise NetlistError(f"port order does not match the subcircuit: missing {missing}, "
                           f"unknown {unknown}, repeated {repeated}")
    return [port for base in order for _, port in sorted(bits[base], reverse=True)]


# SPICE WRITER
# A bus bit becomes name_N and any other character outside [A-Za-z0-9_] becomes '_', so the
# escaped brackets of OpenROAD and the '$' of Yosys's flip-flop names never reach ngspice.
def spice_name(name):
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def build_spice(subckt, ports, instances, cell_ports, source_name, spef, spef_name):
    names = {}
    used = {}

    def node(net):
        if net not in names:
            name = spice_name(net)
            key = name.lower()
            if key in used and used[key] != net or key in ("vlogic", "vss", "0"):
                raise NetlistError(f"net '{net}' clashes with '{used.get(key, key)}' as SPICE node '{name}'")
            used[key] = net
            names[net] = name
        return names[net]

    header = [node(port) for port in ports]
    pin_count = {name: 1 for name in header}
    lines = []
    elements = {}
    for number, instance, nets, master in instances:
        if master not in cell_ports:
            raise NetlistError(f"line {number}: unknown cell '{master}' (instance {instance})")
        pins = cell_ports[master]
        if len(nets) != len(pins):
            raise NetlistError(f"line {number}: {len(nets)} nets for the {len(pins)} pins of {master} "
                               f"(instance {instance})")
        nodes = []
        for pin, net in zip(pins, nets):
            if pin in SUPPLY_PINS:
                if net not in SUPPLY_PINS:
                    raise NetlistError(f"line {number}: pin {pin} of {master} on '{net}' (instance {instance})")
                nodes.append(SUPPLY_PINS[net])
            else:
                if net in SUPPLY_PINS:
                    raise NetlistError(f"line {number}: signal pin {pin} of {master} on {net} "
                                       f"(instance {instance})")
                name = node(net)
                pin_count[name] = pin_count.get(name, 0) + 1
                nodes.append(name)
        element = "x" + spice_name(instance)
        if element.lower() in elements:
            raise NetlistError(f"line {number}: instance {instance} clashes with "
                               f"{elements[element.lower()]} as SPICE element '{element}'")
        elements[element.lower()] = instance
        lines.append(" ".join([element] + nodes + [master]))

    loads = {}
    for net, cap in spef.items():
        if net not in names:
            raise NetlistError(f"SPEF net '{net}' is not in the netlist")
        loads[names[net]] = cap
    for name in pin_count:
        if pin_count[name] >= 2 and name not in loads:
            raise NetlistError(f"net '{name}' has no parasitics in the SPEF")

    out = [
        f"* generated by scripts/seq_netlist.py from {source_name}, do not edit",
        f".subckt {subckt} {' '.join(header)} vlogic vss",
    ]
    out.extend(lines)
    out.append("")
    out.append(f"* wire loads, ground and coupling capacitance from {spef_name}")
    for name in sorted(loads):
        if loads[name] > 0:
            out.append(f"cw_{name} {name} vss {loads[name]:.4g}f")
    out.append(".ends")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cdl", help="CDL from OpenROAD's write_cdl")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    parser.add_argument("--spef", required=True, help="extracted parasitics of the same design")
    parser.add_argument("--cells", help="SPICE cell file (default: the kit's sg13g2_stdcell.spice under $PDK_ROOT)")
    parser.add_argument("--ports", help="the subcircuit's port order, separated by spaces (default: the CDL's)")
    args = parser.parse_args(argv)

    try:
        cells = args.cells
        if cells is None:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set and no --cells file was given")
            cells = os.path.join(os.environ["PDK_ROOT"], CELL_FILE)
        cell_ports = read_cell_ports(cells)
        subckt, ports, instances = read_cdl(args.cdl)
        if args.ports is not None:
            ports = order_ports(ports, args.ports.split())
        spef = read_spef(args.spef)
        spice = build_spice(subckt, ports, instances, cell_ports, args.cdl, spef, args.spef)
    except NetlistError as error:
        print(f"seq_netlist: {args.cdl}: {error}", file=sys.stderr)
        return 1

    directory = os.path.dirname(args.spice)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.spice, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
