import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw as drawing

# DEVICES
# Left to right in the order of the gate ports. A device whose other side is vdd is flipped, so its
# supply diffusion lies on the right and rises straight to the vdd rail. An optional ninth field
# names the net of the inner diffusions where it is not pc, and a gate on a tank net is tied to that
# tank's strap instead of a port. S3's pMOS keeps a slot wide enough for 16u/0.35u ng=4.
# S1's slot moves the rest of the bank right, so that no gate net's riser in the channel below
# lands within one Metal3 space of its own other riser.
DEVICES = [
    # name,  kind,   w,     l,       ng, gate,  other side, slot um
    ("xm1",  "nmos", "2u",  "0.13u", 1,  "g1",  "vss",      1.35),
    ("xm2n", "nmos", "9u",  "0.13u", 2,  "g2",  "t1",       0),
    ("xm2p", "pmos", "2u",  "0.13u", 1,  "g2b", "t1",       0),
    ("xm3n", "nmos", "32u", "0.35u", 4,  "g3",  "t2",       0),
    ("xm3p", "pmos", "2u",  "0.35u", 1,  "g3b", "t2",       3.22),
    ("xm4n", "nmos", "2u",  "0.13u", 1,  "g4",  "t3",       0),
    ("xm4p", "pmos", "28u", "0.13u", 4,  "g4b", "t3",       0),
    ("xm5",  "pmos", "4u",  "0.13u", 1,  "g5b", "vdd",      0),
]

# FLOORPLAN, um
GAP_SAME = 0.8              # between devices of one type
GAP_WELL = 1.3              # across a well edge
MARGIN = 0.6
PORT_TOP = 0.8              # gate ports run from the bottom edge to here
VSS_RAIL = (1.0, 2.0)
ACTIVE = 3.0                # bottom of every device's active area
PC_STRAP = (3.3, 3.95)
TANK_STRAP = (4.7, 6.3)
VDD_RAIL = (12.3, 13.3)      # lowest place of the vdd rail; a taller device pushes it up
HEIGHT = 14.3
RAIL_CLEAR = 1.0            # from the tallest active area to the vdd rail
TANK_WIDTH = 1.2
WELL_MARGIN = 0.41


def unique_boxes(cell, name):
    boxes = set()
    for shape in cell.shapes(drawing.layer(cell.layout(), name)).each():
        box = shape.dbbox()
        boxes.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
    return sorted(boxes)


def fingers(cell):
    """Source/drain strips (x centres) and gate stripes (x1, x2) of a MOS PCell, left to right."""
    active = drawing.bounds(cell, "Activ")
    height = active[3] - active[1]
    strips = sorted({(left + right) / 2 for left, bottom, right, top in unique_boxes(cell, "Metal1")
                     if abs((top - bottom) - height) < 1e-3})
    gates = sorted({(left, right) for left, bottom, right, top in unique_boxes(cell, "GatPoly")})
    return strips, gates, active


def gate_bar(cell, gates, x0, edge, side=-1, via_x=None, top="Metal2"):
    """Poly bar with contacts joining the gate stripes beyond one edge of the active area (side -1
    below the bottom edge, +1 above the top edge), Metal1 over it and a via stack up to top at via_x
    (default: its centre). Returns the via's x and y."""
    left = x0 + gates[0][0]
    right = x0 + gates[-1][1]
    centre = (left + right) / 2
    if right - left < 0.30:
        left, right = centre - 0.15, centre + 0.15

    def span(near, far):
        return sorted((edge + side * near, edge + side * far))

    low, high = span(0.17, 0.50)
    for x1, x2 in gates:
        drawing.rect(cell, "GatPoly", x0 + x1, low, x0 + x2, high)
    low, high = span(0.18, 0.50)
    drawing.rect(cell, "GatPoly", left, low, right, high)
    count = max(1, int((right - left - 0.14 + 0.18 + 1e-6) // 0.34))
    width = count * 0.34 - 0.18
    start = centre - width / 2
    low, high = span(0.26, 0.42)
    for index in range(count):
        x = start + index * 0.34
        drawing.rect(cell, "Cont", x, low, x + 0.16, high)
    via_x = centre if via_x is None else via_x
    low, high = span(0.21, 0.55)
    drawing.rect(cell, "Metal1", min(left, start - 0.05, via_x - 0.145), low,
                 max(right, start + width + 0.05, via_x + 0.145), high)
    y = edge + side * 0.34
    drawing.via(cell, via_x, y, "Metal1", top)
    return via_x, y


def rail_vias(cell, y, x1, x2, keep_out, bottom="Metal1", top="Metal3", step=1.6):
    """Two-by-two via stacks along a rail, clear of the given (x, half width) crossings."""
    x = x1
    while x <= x2:
        if all(abs(x - centre) >= half + 0.305 + 0.3 for centre, half in keep_out):
            drawing.via(cell, x, y, bottom, top, columns=2, rows=2)
        x += step


def draw(layout, devices, name="pclk_switch"):
    cell = layout.create_cell(name)

    # PLACEMENT
    placed = []
    x = MARGIN
    previous = None
    for label, kind, w, l, ng, gate, other, slot, *inner in devices:
        inner = inner[0] if inner else "pc"
        device = drawing.device(layout, kind, model=f"sg13_lv_{kind}", w=w, l=l, ng=ng)
        strips, gates, active = fingers(device)
        if previous is not None:
            x += GAP_SAME if previous == kind else GAP_WELL
        x0 = x - active[0]
        drawing.place(cell, device, x0, ACTIVE - active[1])
        nets = [other if index % 2 == 0 else inner for index in range(len(strips))]
        if other == "vdd":
            nets.reverse()
        placed.append(dict(name=label, kind=kind, gate=gate, x0=x0, top=ACTIVE + active[3] - active[1],
                           left=x, right=x + active[2] - active[0], slot=slot,
                           strips=[(x0 + strip, net) for strip, net in zip(strips, nets)],
                           gates=gates))
        x += max(active[2] - active[0], slot)
        previous = kind
    width = x + MARGIN + 0.4
    tanks = []
    for device in placed:
        for _, net in device["strips"]:
            if net not in ("pc", "vss", "vdd") and net not in tanks:
                tanks.append(net)
    rise = max(0.0, max(device["top"] for device in placed) + RAIL_CLEAR - VDD_RAIL[0])
    vdd_rail = (VDD_RAIL[0] + rise, VDD_RAIL[1] + rise)
    height = HEIGHT + rise

    # GATES
    ports = {}
    gate_lines = []
    for device in placed:
        if device["gate"] in tanks:
            centre, y = gate_bar(cell, device["gates"], device["x0"], ACTIVE, top="Metal3")
            drawing.rect(cell, "Metal2", centre - 0.145, y - 0.25, centre + 0.145, y + 0.25)
            drawing.rect(cell, "Metal3", centre - 0.15, y - 0.145, centre + 0.15, TANK_STRAP[0] + 0.3)
            continue
        centre, _ = gate_bar(cell, device["gates"], device["x0"], ACTIVE)
        drawing.rect(cell, "Metal2", centre - 0.15, 0, centre + 0.15, ACTIVE - 0.24)
        ports[device["gate"]] = [("Metal2", centre - 0.15, 0, centre + 0.15, PORT_TOP)]
        gate_lines.append((centre, 0.15))

    # PC STRAP
    pc_centre = sum(PC_STRAP) / 2
    pc_strips = [x for device in placed for x, net in device["strips"] if net == "pc"]
    for x in pc_strips:
        drawing.via(cell, x, pc_centre, "Metal1", "Metal2", rows=2)
    drawing.rect(cell, "Metal2", min(pc_strips) - 0.3, PC_STRAP[0], width, PC_STRAP[1])
    ports["pc"] = [("Metal2", width - 1.0, PC_STRAP[0], width, PC_STRAP[1])]

    # TANK STRAPS
    tank_centre = sum(TANK_STRAP) / 2
    tank_lines = []
    for tank in tanks:
        strips = [x for device in placed for x, net in device["strips"] if net == tank]
        for x in strips:
            drawing.via(cell, x, tank_centre, "Metal1", "Metal3", rows=4)
        left, right = min(strips) - 0.3, max(strips) + 0.3
        for metal in ("Metal2", "Metal3"):
            drawing.rect(cell, metal, left, TANK_STRAP[0], right, TANK_STRAP[1])
        centre = (left + right) / 2
        x1, x2 = centre - TANK_WIDTH / 2, centre + TANK_WIDTH / 2
        drawing.rect(cell, "Metal2", x1, TANK_STRAP[0], x2, height)
        drawing.rect(cell, "Metal3", x1, TANK_STRAP[0], x2, vdd_rail[0] - 0.3)
        drawing.rect(cell, "Metal3", x1, vdd_rail[1] + 0.3, x2, height)
        drawing.via(cell, centre, (vdd_rail[1] + 0.3 + height) / 2, "Metal2", "Metal3", columns=2)
        drawing.via(cell, centre, vdd_rail[0] - 0.7, "Metal2", "Metal3", columns=2, rows=2)
        ports[tank] = [("Metal2", x1, vdd_rail[1] + 0.3, x2, height),
                       ("Metal3", x1, vdd_rail[1] + 0.3, x2, height)]
        tank_lines.append((centre, TANK_WIDTH / 2))

    # VSS RAIL AND SUBSTRATE TIE
    tap = drawing.device(layout, "ptap1", w=f"{width - 2 * MARGIN:.2f}u", l="1u")
    drawing.place(cell, tap, MARGIN, VSS_RAIL[0])
    drawing.rect(cell, "Metal1", 0, VSS_RAIL[0] + 0.05, width, VSS_RAIL[1] - 0.05)
    drawing.rect(cell, "Metal3", 0, VSS_RAIL[0], width, VSS_RAIL[1])
    rail_vias(cell, sum(VSS_RAIL) / 2, MARGIN + 0.4, width - MARGIN - 0.4, gate_lines)
    ports["vss"] = [("Metal3", 0, VSS_RAIL[0], width, VSS_RAIL[1])]

    # S1 source drops to the vss rail on Metal3, clear of the pc strap
    for device in placed:
        for x, net in device["strips"]:
            if net == "vss":
                drawing.via(cell, x, PC_STRAP[1] + 0.6, "Metal1", "Metal3", rows=2)
                drawing.rect(cell, "Metal2", x - 0.2, PC_STRAP[1] + 0.25, x + 0.2, PC_STRAP[1] + 0.95)
                drawing.rect(cell, "Metal3", x - 0.3, VSS_RAIL[0], x + 0.3, PC_STRAP[1] + 0.91)

    # VDD RAIL AND WELL TIE
    tap = drawing.device(layout, "ntap1", w=f"{width - 2 * MARGIN:.2f}u", l="1u")
    drawing.place(cell, tap, MARGIN, vdd_rail[0])
    drawing.rect(cell, "Metal1", 0, vdd_rail[0] + 0.05, width, vdd_rail[1] - 0.05)
    drawing.rect(cell, "Metal3", 0, vdd_rail[0], width, vdd_rail[1])
    rail_vias(cell, sum(vdd_rail) / 2, MARGIN + 0.4, width - MARGIN - 0.4, tank_lines)
    ports["vdd"] = [("Metal3", 0, vdd_rail[0], width, vdd_rail[1])]
    for device in placed:
        for x, net in device["strips"]:
            if net == "vdd":
                drawing.rect(cell, "Metal1", x - 0.08, ACTIVE, x + 0.08, vdd_rail[0] + 0.5)

    # WELLS
    # One well column per run of pMOS, joined to the tie's well at the top.
    runs = []
    for index, device in enumerate(placed):
        if device["kind"] != "pmos":
            continue
        right = max(device["right"], device["left"] + device["slot"])
        if runs and runs[-1][2] == index - 1:
            runs[-1][1] = right
            runs[-1][2] = index
        else:
            runs.append([device["left"], right, index])
    for left, right, _ in runs:
        drawing.rect(cell, "NWell", left - WELL_MARGIN, ACTIVE - WELL_MARGIN,
                     right + WELL_MARGIN, vdd_rail[0] + 0.3)

    return cell, ports


if __name__ == "__main__":
    drawing.write_alone(lambda layout: draw(layout, DEVICES), "pclk_switch")
