import os
import sys

LAYOUT_DIR = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, LAYOUT_DIR)

from types import SimpleNamespace

import pya
import draw as primitives
from draw import rect, via

# CHAIN SIZES
# A stage of kind "p" has one pMOS to vdd and a stack of two nMOS to vss, kind "n" the mirror.
# Each stage gives (w, l) in um of its single device, then of each device of its stack.
KIND = {"f": "n", "a": "p", "b": "n", "c": "p"}
SLOTS = ["f", "a", "b", "c"]                # left to right, so that g lies left of gb

CHAINS = [
    {"index": 1, "stages": {
        "a": ((1.0, 0.13), (0.3, 1.0)),
        "f": ((1.0, 0.13), (0.3, 0.5))}},
    {"index": 2, "stages": {
        "a": ((1.0, 0.13), (0.3, 1.0)),
        "f": ((1.2, 0.13), (0.3, 0.13)),
        "b": ((0.5, 0.13), (0.3, 0.13)),
        "c": ((1.0, 0.13), (0.3, 0.13))}},
    {"index": 3, "stages": {
        "a": ((1.0, 0.13), (0.3, 1.0)),
        "f": ((4.0, 0.13), (1.0, 0.13)),
        "b": ((0.5, 0.13), (0.3, 0.13)),
        "c": ((1.0, 0.13), (0.3, 0.13))}},
    {"index": 4, "stages": {
        "a": ((1.0, 0.13), (0.3, 1.0)),
        "f": ((1.0, 0.13), (0.3, 0.13)),
        "b": ((0.5, 0.13), (0.3, 0.35)),
        "c": ((3.5, 0.13), (0.45, 0.25))}},
    {"index": 5, "stages": {
        "a": ((1.0, 0.13), (0.3, 1.0)),
        "b": ((0.5, 0.13), (0.3, 0.13)),
        "c": ((2.0, 0.13), (0.3, 0.5))}},
]

# PCELL GEOMETRY
# The kit's nmos and pmos put the active's lower-left corner at the origin, with 0.34 um from
# either active end to the gate and the source and drain Metal1 strips 0.07 um inside the ends.
END = 0.34
SHARED = 0.30                               # diffusion that two devices of a stack share


def single_width(l):
    return 2 * END + l


def stack_width(l):
    return 2 * single_width(l) - SHARED


def device_widths(kind, single, stack):
    """Widths (w) of the stage's nMOS and pMOS."""
    return (stack[0], single[0]) if kind == "p" else (single[0], stack[0])


def stage_width(single, stack):
    return max(single_width(single[1]), stack_width(stack[1]))


# FLOORPLAN
EDGE = 1.0                                  # free band for the port stubs above and below the rails
RAIL = 1.0
VSS_Y = EDGE
MARGIN = 0.6                                # chain edge to its first device
NTAP_INSET = 1.0
SLOT_GAP = 0.5
WIRE = 0.24                                 # Metal2 signal width
POLY_PAD = 0.30


def frame(chains):
    """Heights of the device lines and lanes, and the slot widths, from the widest and longest
    devices of a chain table."""
    sizes = [device_widths(KIND[s], *stage) for c in chains for s, stage in c["stages"].items()]
    f = SimpleNamespace()
    f.n_max = max(n for n, _ in sizes)
    f.p_max = max(p for _, p in sizes)
    f.n_top = VSS_Y + RAIL + 0.5 + f.n_max  # every nMOS hangs from this line
    f.lane_via = f.n_top + 0.4              # enable via under the first stage's contact
    f.lane_gate = f.n_top + 0.8             # poly bars, gate contacts, short Metal1 links
    f.lane_bridge = f.n_top + 1.3           # Metal2 from the first stage to the f stage
    f.p_bottom = f.n_top + 1.8              # every pMOS stands on this line
    f.vdd_y = f.p_bottom + f.p_max + 0.8    # the ntap's buried layer keeps 0.5 um from p+ active
    f.height = f.vdd_y + RAIL + EDGE
    f.slot_width = {s: max(stage_width(*c["stages"][s]) for c in chains if s in c["stages"])
                    for s in SLOTS}
    f.chain_pitch = 2 * MARGIN + sum(f.slot_width.values()) + SLOT_GAP * (len(SLOTS) - 1)
    f.width = f.chain_pitch * len(chains)
    return f


def snap(value):
    return round(round(value / primitives.DBU) * primitives.DBU, 6)


# STAGE
def draw_stage(cell, f, kind, single, stack, right):
    """One skewed inverter with its drains on the line x = right - 0.15. Returns the x of its
    gate contact and of its output strip."""
    layout = cell.layout()
    (single_w, single_l), (stack_w, stack_l) = single, stack
    left = right - stage_width(single, stack)
    single_type, stack_type = ("pmos", "nmos") if kind == "p" else ("nmos", "pmos")

    def bottom(device_type, w):
        return f.n_top - w if device_type == "nmos" else f.p_bottom

    def strip(device_type, x, w, reach):
        """A vertical Metal1 strip on a source or inner node, from the active away from the gap."""
        if device_type == "nmos":
            rect(cell, "Metal1", x - 0.08, reach, x + 0.08, f.n_top - w + 0.1)
        else:
            rect(cell, "Metal1", x - 0.08, f.p_bottom + w - 0.1, x + 0.08, reach)

    def source_reach(device_type):
        return VSS_Y + 0.5 if device_type == "nmos" else f.vdd_y + 0.5

    def gate_stub(device_type, x1, x2):
        if device_type == "nmos":
            rect(cell, "GatPoly", x1, f.n_top + 0.1, x2, f.lane_gate)
        else:
            rect(cell, "GatPoly", x1, f.lane_gate, x2, f.p_bottom - 0.1)

    # devices
    cell_single = primitives.device(layout, single_type, w=f"{single_w:g}u", l=f"{single_l:g}u", ng=1)
    x_single = right - single_width(single_l)
    primitives.place(cell, cell_single, x_single, bottom(single_type, single_w))

    cell_stack = primitives.device(layout, stack_type, w=f"{stack_w:g}u", l=f"{stack_l:g}u", ng=1)
    x_rail = right - stack_width(stack_l)
    x_inner = x_rail + single_width(stack_l) - SHARED
    for x in (x_rail, x_inner):
        primitives.place(cell, cell_stack, x, bottom(stack_type, stack_w))

    # sources and inner node
    strip(single_type, x_single + 0.15, single_w, source_reach(single_type))
    strip(stack_type, x_rail + 0.15, stack_w, source_reach(stack_type))
    inner_reach = f.n_top - stack_w - 0.4 if stack_type == "nmos" else f.p_bottom + stack_w + 0.4
    strip(stack_type, x_inner + 0.15, stack_w, inner_reach)

    # output strip across the gap
    out = right - 0.15
    rect(cell, "Metal1", out - 0.08, f.n_top - 0.1, out + 0.08, f.p_bottom + 0.1)

    # gates joined by one poly bar
    gates = [(single_type, right - END - single_l, right - END),
             (stack_type, x_rail + END, x_rail + END + stack_l),
             (stack_type, x_inner + END, x_inner + END + stack_l)]
    for device_type, x1, x2 in gates:
        gate_stub(device_type, x1, x2)
    contact = left + 0.15
    rect(cell, "GatPoly", contact - POLY_PAD / 2, f.lane_gate - POLY_PAD / 2,
         max(x2 for _, _, x2 in gates), f.lane_gate + POLY_PAD / 2)
    rect(cell, "Cont", contact - 0.08, f.lane_gate - 0.08, contact + 0.08, f.lane_gate + 0.08)
    return snap(contact), snap(out)


# CHAIN
def draw_chain(cell, f, x0, chain):
    """One driver chain between x0 and x0 + the chain pitch. Returns the x of its Metal2 columns:
    the enable, and each gate output by net name."""
    layout = cell.layout()
    k = chain["index"]
    right = x0 + MARGIN
    pins = {}
    for slot in SLOTS:
        right += f.slot_width[slot]
        if slot in chain["stages"]:
            pins[slot] = draw_stage(cell, f, KIND[slot], *chain["stages"][slot], snap(right))
        right += SLOT_GAP

    # enable from the bottom edge
    contact, out = pins["a"]
    via(cell, contact, f.lane_via, "Metal1", "Metal2")
    rect(cell, "Metal1", contact - 0.145, f.lane_via - 0.105, contact + 0.145, f.lane_gate + 0.08)
    rect(cell, "Metal2", contact - WIRE / 2, 0, contact + WIRE / 2, f.lane_via + 0.1)
    columns = {f"en{k}": contact}

    # first stage to the f stage over the gap in Metal2
    if "f" in pins:
        contact_f, _ = pins["f"]
        via(cell, contact_f, f.lane_bridge, "Metal1", "Metal2")
        via(cell, out, f.lane_bridge, "Metal1", "Metal2")
        rect(cell, "Metal1", contact_f - 0.145, f.lane_gate - 0.08, contact_f + 0.145, f.lane_bridge + 0.105)
        rect(cell, "Metal2", contact_f - 0.145, f.lane_bridge - WIRE / 2, out + 0.145, f.lane_bridge + WIRE / 2)

    # first stage to b, b to c in Metal1
    for source, target in (("a", "b"), ("b", "c")):
        if source in pins and target in pins:
            contact_target, _ = pins[target]
            _, out_source = pins[source]
            rect(cell, "Metal1", out_source - 0.08, f.lane_gate - 0.08, contact_target + 0.13, f.lane_gate + 0.08)

    # gate outputs to the top edge
    for slot, net in (("f", f"g{k}"), ("c", f"g{k}b")):
        if slot in pins:
            _, out = pins[slot]
            via(cell, out, f.p_bottom + 0.15, "Metal1", "Metal2")
            rect(cell, "Metal2", out - WIRE / 2, f.p_bottom + 0.05, out + WIRE / 2, f.height)
            columns[net] = out

    # body ties
    # The ntap draws nBuLay, whose pieces must stay 1.5 um apart, so the ntaps stop short of the
    # chain's ends.
    ptap = primitives.device(layout, "ptap1", w=f"{snap(f.chain_pitch - 2 * MARGIN):g}u", l="1u")
    ntap = primitives.device(layout, "ntap1", w=f"{snap(f.chain_pitch - 2 * NTAP_INSET):g}u", l="1u")
    primitives.place(cell, ptap, x0 + MARGIN, VSS_Y)
    primitives.place(cell, ntap, x0 + NTAP_INSET, f.vdd_y)
    return columns


# RAILS
def draw_rail(cell, f, y, crossings):
    """Metal1 over the taps and Metal3 for the port, stitched wherever no signal column crosses."""
    rect(cell, "Metal1", 0, y, f.width, y + RAIL)
    rect(cell, "Metal3", 0, y, f.width, y + RAIL)
    x = 0.8
    while x < f.width - 0.8:
        if all(abs(x - column) > 0.8 for column in crossings):
            via(cell, snap(x), y + RAIL / 2, "Metal1", "Metal3", 2, 2)
            x += 1.2
        else:
            x += 0.1


def draw(layout, chains, name="pclk_driver"):
    cell = layout.create_cell(name)
    f = frame(chains)
    columns = {}
    for number, chain in enumerate(chains):
        columns.update(draw_chain(cell, f, snap(number * f.chain_pitch), chain))

    # wells and implant
    rect(cell, "NWell", 0.2, f.p_bottom - 0.31, f.width - 0.2, f.vdd_y + RAIL + 0.31)
    rect(cell, "pSD", 0.3, f.p_bottom - 0.3, f.width - 0.3, f.p_bottom + f.p_max + 0.3)

    enables = [x for net, x in columns.items() if net.startswith("en")]
    outputs = [x for net, x in columns.items() if net.startswith("g")]
    draw_rail(cell, f, VSS_Y, enables)
    draw_rail(cell, f, f.vdd_y, outputs)

    ports = {"vss": [("Metal3", 0, VSS_Y, f.width, VSS_Y + RAIL)],
             "vdd": [("Metal3", 0, f.vdd_y, f.width, f.vdd_y + RAIL)]}
    for net, x in columns.items():
        y1, y2 = (0, EDGE) if net.startswith("en") else (f.height - EDGE, f.height)
        ports[net] = [("Metal2", x - WIRE / 2, y1, x + WIRE / 2, y2)]
    ports = {net: [(metal, *map(snap, box)) for metal, *box in shapes] for net, shapes in ports.items()}
    return cell, ports


# STANDALONE
def load_kit():
    """Registers SG13_dev when run from a plain Python, where no KLayout start-up did it."""
    if pya.Library.library_by_name("SG13_dev") is not None:
        return
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401


def main():
    load_kit()
    primitives.write_alone(lambda layout: draw(layout, CHAINS), "pclk_driver")


if __name__ == "__main__":
    main()
