import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw as drawing
import switch
from switch import fingers, gate_bar, rail_vias

# DEVICES
# The row sits under the ladder and the side group beside it, each left to right. Sources go to
# their rail or tank port, drains to a track between the row and the ladder.
DEVICES = [
    # name,    kind,   w,      l,       ng, gate,   source, drain,    group
    ("xs1",    "nmos", "8u",   "0.13u", 2,  "on",   "t1",   "tap1",   "row"),
    ("xs2n",   "nmos", "32u",  "0.5u",  4,  "on",   "t2",   "tap2",   "row"),
    ("xs2p",   "pmos", "10u",  "0.13u", 2,  "preb", "t2",   "tap2",   "row"),
    ("xs3",    "pmos", "16u",  "0.13u", 4,  "preb", "t3",   "tap3",   "row"),
    ("xhead",  "pmos", "100u", "0.5u",  10, "preb", "vdd",  "top",    "row"),
    ("xinv2p", "pmos", "1u",   "0.5u",  1,  "preb", "vdd",  "on",     "row"),
    ("xinv1p", "pmos", "1u",   "0.13u", 1,  "pre",  "vdd",  "preb",   "row"),
    ("xfoot",  "nmos", "8u",   "0.13u", 2,  "on",   "vss",  "bottom", "side"),
    ("xinv2n", "nmos", "1u",   "0.13u", 1,  "preb", "vss",  "on",     "side"),
    ("xinv1n", "nmos", "0.5u", "0.13u", 1,  "pre",  "vss",  "preb",   "side"),
]

# LADDER
# Left to right between the dummies, all of one width and with their upper ends aligned.
LADDER = {
    "width": "2u",
    "dummy": "22.4u",       # length of the dummy at each end
    "pitch": 3.0,
    "segments": [
        # name, l,        lower end, upper end
        ("xr1", "21.79u", "bottom",  "tap1"),
        ("xr2", "22.4u",  "tap2",    "tap1"),
        ("xr3", "22.4u",  "tap2",    "tap3"),
        ("xr4", "21.82u", "top",     "tap3"),
    ],
}

# FLOORPLAN, um
GAP_SAME = 0.8
GAP_WELL = 1.3
MARGIN = 0.6
LEFT = 1.5                  # left of the row and the ladder, room for the vss riser
VSS_RISER = (0.3, 0.9)
PORT_TOP = 0.8              # tank ports run from the bottom edge to here
VDD_RAIL = (1.0, 2.0)
VSS_RAIL = (2.4, 3.4)
JOG = (3.6, 4.1)            # tank lines step sideways here to meet the bank's tank ports
ACTIVE = 4.6
SOURCE_STRAP = (0.25, 0.95)  # above the bottom of the active area
DRAIN_STRAP = (1.35, 2.05)
TRACKS = ["pre", "on", "preb", "bottom", "tap1", "tap2", "tap3", "top"]
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
RISER_WIDTH = 0.24
WELL_MARGIN = 0.41


def riser_via(cell, x, y, bottom):
    """Via stack from bottom up to Metal3, with enough Metal2 around it for the minimum area."""
    drawing.via(cell, x, y, bottom, "Metal3")
    drawing.rect(cell, "Metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def bank_tanks():
    """x of the switch bank's tank ports, which the tank lines meet when this cell is placed
    straight above the bank with the left edges aligned."""
    layout = drawing.new_layout()
    _, ports = switch.draw(layout, switch.DEVICES)
    return {net: (ports[net][0][1] + ports[net][0][3]) / 2 for net in ("t1", "t2", "t3")}


def runs(placed, net_of):
    """Neighbouring devices that share a net, as lists of devices, by net."""
    found = {}
    previous = None
    for device in placed:
        net = net_of(device)
        if net == previous:
            found[net][-1].append(device)
        else:
            found.setdefault(net, []).append([device])
        previous = net
    return found


def place(cell, entries, x, base):
    """Places the devices left to right from x with their active areas' bottom at base."""
    placed = []
    previous = None
    for name, kind, w, l, ng, gate, source, drain, _ in entries:
        device = drawing.device(cell.layout(), kind, model=f"sg13_lv_{kind}", w=w, l=l, ng=ng)
        strips, gates, active = fingers(device)
        if previous is not None:
            x += GAP_SAME if previous == kind else GAP_WELL
        x0 = x - active[0]
        drawing.place(cell, device, x0, base - active[1])
        nets = [source if index % 2 == 0 else drain for index in range(len(strips))]
        placed.append(dict(name=name, kind=kind, gate=gate, source=source, drain=drain, x0=x0,
                           left=x, right=x + active[2] - active[0], base=base,
                           top=base + active[3] - active[1],
                           strips=[(x0 + strip, net) for strip, net in zip(strips, nets)],
                           gates=gates))
        x += active[2] - active[0]
        previous = kind
    return placed


def wire(cell, placed, rails, points):
    """Gate bars over the devices, supply strips down to their rail on Metal1, and a riser from
    every gate and drain, which points collects by net."""
    for device in placed:
        gx, gy = gate_bar(cell, device["gates"], device["x0"], device["top"], side=1,
                          via_x=device["strips"][0][0], top="Metal3")
        drawing.rect(cell, "Metal2", gx - 0.145, gy - 0.1, gx + 0.145, gy + 0.4)
        points[device["gate"]].append((gx, gy))
        for x, net in device["strips"]:
            if net in rails:
                drawing.rect(cell, "Metal1", x - 0.08, rails[net] + 0.05, x + 0.08, device["base"] + 0.1)

    # single drains rise from the strip itself, shared ones from the middle of a strap
    shared = []
    for device in placed:
        strips = [x for x, net in device["strips"] if net == device["drain"]]
        if len(device["strips"]) == 2:
            y = device["base"] + min(0.25, (device["top"] - device["base"]) / 2)
            if device["source"] not in rails:
                y = device["base"] + sum(DRAIN_STRAP) / 2     # clear of the source's strap
            riser_via(cell, strips[0], y, "Metal1")
            points[device["drain"]].append((strips[0], y))
            continue
        y = device["base"] + sum(DRAIN_STRAP) / 2
        for x in strips:
            drawing.via(cell, x, y, "Metal1", "Metal2", rows=2)
        shared.append(device)
    # a source on a track, such as the middle of a stacked pair, rises from a strap of its own
    for device in placed:
        if device["source"] not in points or device["source"] in rails:
            continue
        xs = [x for x, net in device["strips"] if net == device["source"]]
        y = device["base"] + sum(SOURCE_STRAP) / 2
        for x in xs:
            drawing.via(cell, x, y, "Metal1", "Metal2", rows=2)
        drawing.rect(cell, "Metal2", xs[0] - 0.3, device["base"] + SOURCE_STRAP[0], xs[-1] + 0.3,
                     device["base"] + SOURCE_STRAP[1])
        x = xs[len(xs) // 2]
        drawing.via(cell, x, y, "Metal2", "Metal3")
        points[device["source"]].append((x, y))

    for net, groups in runs(shared, lambda device: device["drain"]).items():
        for group in groups:
            xs = sorted(x for device in group for x, strip in device["strips"] if strip == net)
            base = group[0]["base"]
            drawing.rect(cell, "Metal2", xs[0] - 0.3, base + DRAIN_STRAP[0], xs[-1] + 0.3,
                         base + DRAIN_STRAP[1])
            x = xs[len(xs) // 2]
            y = base + sum(DRAIN_STRAP) / 2
            drawing.via(cell, x, y, "Metal2", "Metal3")
            points[net].append((x, y))


def draw(layout, devices, ladder, tracks, targets=None, name="pclk_precharge"):
    """targets gives the x at which each tank's line leaves the lower edge; without it each line
    drops straight from the middle of its devices."""
    cell = layout.create_cell(name)
    ports = {}
    points = {net: [] for net in tracks}        # (x, y) where a net rises or drops to its track

    # ROW
    row = place(cell, [entry for entry in devices if entry[8] == "row"], LEFT, ACTIVE)
    wire(cell, row, {"vss": VSS_RAIL[0], "vdd": VDD_RAIL[0]}, points)
    row_right = max(device["right"] for device in row)
    tallest = max(device["top"] for device in row)

    # TANK LINES
    # One line for each run of neighbouring devices on one tank.
    tank_lines = []
    lines = runs(row, lambda device: device["source"])
    for tank in [net for net in lines if net not in ("vss", "vdd")]:
        for group in lines[tank]:
            strips = [x for device in group for x, net in device["strips"] if net == tank]
            y = ACTIVE + sum(SOURCE_STRAP) / 2
            for x in strips:
                drawing.via(cell, x, y, "Metal1", "Metal2", rows=2)
            left, right = min(strips) - 0.3, max(strips) + 0.3
            drawing.rect(cell, "Metal2", left, ACTIVE + SOURCE_STRAP[0], right, ACTIVE + SOURCE_STRAP[1])
            middle = (left + right) / 2
            target = targets[tank] if targets else middle
            drawing.rect(cell, "Metal2", middle - 0.3, JOG[0], middle + 0.3, ACTIVE + SOURCE_STRAP[1])
            drawing.rect(cell, "Metal2", min(middle, target) - 0.3, JOG[0], max(middle, target) + 0.3, JOG[1])
            drawing.rect(cell, "Metal2", target - 0.3, 0, target + 0.3, JOG[1])
            ports.setdefault(tank, []).append(("Metal2", target - 0.3, 0, target + 0.3, PORT_TOP))
            tank_lines.append((target, 0.3))

    # LADDER
    track_base = tallest + 0.55 + 0.5
    track_y = {net: track_base + index * TRACK_PITCH + TRACK_WIDTH / 2 for index, net in enumerate(tracks)}
    lower_tie = track_base + len(tracks) * TRACK_PITCH + 0.3
    lower_tie = (lower_tie, lower_tie + 1.0)
    dummy = ("dummy", ladder["dummy"], "vss", "vss")
    columns = [dummy] + ladder["segments"] + [dummy]
    unit = float(ladder["width"][:-1])
    longest = max(float(length[:-1]) for _, length, _, _ in columns)
    # A short ladder is raised so that the side group's gate risers stay under the upper tie.
    side_finger = max(float(entry[2][:-1]) / entry[4] for entry in devices if entry[8] == "side")
    body_top = lower_tie[1] + 1.2 + max(longest, side_finger + 1.0)
    ends = {}
    for index, (name, length, lower, upper) in enumerate(columns):
        segment = drawing.device(layout, "rppd", w=ladder["width"], l=length, b=0)
        x = LEFT + index * ladder["pitch"]
        value = float(length[:-1])
        drawing.place(cell, segment, x, body_top - value)
        ends.setdefault(lower, []).append((x, body_top - value - 0.43, body_top - value - 0.13))
        ends.setdefault(upper, []).append((x, body_top + 0.13, body_top + 0.43))
    ladder_right = LEFT + (len(columns) - 1) * ladder["pitch"] + unit
    upper_tie = (body_top + 1.0, body_top + 2.0)

    # links between neighbouring ends of one net, and each tracked net's drop to its track
    # A link between ends of unequal height covers both contacts.
    for net, contacts in ends.items():
        if net == "vss":
            continue
        contacts.sort()
        for (x1, low1, high1), (x2, low2, high2) in zip(contacts, contacts[1:]):
            if min(high1, high2) - max(low1, low2) > 0.29:
                low, high = max(low1, low2), min(high1, high2)
            else:
                low, high = min(low1, low2), max(high1, high2)
            drawing.rect(cell, "Metal1", x1 + 0.02, low, x2 + unit - 0.02, high)
        if net not in points:
            continue
        if len(contacts) == 2:
            x = (contacts[0][0] + unit + contacts[1][0]) / 2
        else:
            x = contacts[0][0] + unit / 2
        y = (contacts[0][1] + contacts[0][2]) / 2
        riser_via(cell, x, y, "Metal1")
        points[net].append((x, y))

    # dummies: both ends to the substrate ties above and below the ladder
    for x, low, high in ends["vss"]:
        if low < body_top:
            drawing.rect(cell, "Metal1", x + 0.5, lower_tie[0] + 0.1, x + unit - 0.5, high)
        else:
            drawing.rect(cell, "Metal1", x + 0.5, low, x + unit - 0.5, upper_tie[1] - 0.1)

    # SIDE GROUP
    # Beside the ladder, on the lower tie, which is its vss rail.
    side = place(cell, [entry for entry in devices if entry[8] == "side"], ladder_right + 1.0,
                 lower_tie[1] + 1.2)
    wire(cell, side, {"vss": lower_tie[0]}, points)
    side_right = max(device["right"] for device in side)
    width = max(row_right, side_right) + MARGIN + 0.6

    # TRACKS
    # A gate held on vss has a track of its own, which ends on the vss riser at the left edge.
    for net, where in points.items():
        y = track_y[net]
        xs = [x for x, _ in where]
        right = width if net == "pre" else max(xs) + 0.2
        left = min(xs) - 0.2
        if net == "vss":
            left = VSS_RISER[0]
            drawing.via(cell, sum(VSS_RISER) / 2, y, "Metal2", "Metal3")
        drawing.rect(cell, "Metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        last = None
        for x, start in sorted(where):
            drawing.rect(cell, "Metal3", x - RISER_WIDTH / 2, min(start, y), x + RISER_WIDTH / 2,
                         max(start, y))
            if last is not None and x - last < 0.6:
                drawing.rect(cell, "Metal3", last - 0.145, y - 0.15, x + RISER_WIDTH / 2, y + 0.15)
                continue
            drawing.via(cell, x, y, "Metal2", "Metal3")
            last = x
    ports["pre"] = [("Metal2", width - 0.6, track_y["pre"] - TRACK_WIDTH / 2, width,
                     track_y["pre"] + TRACK_WIDTH / 2)]

    # RAILS AND TIES
    n_right = max(device["right"] for device in row if device["kind"] == "nmos")
    p_left = min(device["left"] for device in row if device["kind"] == "pmos")
    p_right = max(device["right"] for device in row if device["kind"] == "pmos")
    tap = drawing.device(layout, "ptap1", w=f"{n_right + 0.3 - LEFT:.2f}u", l="1u")
    drawing.place(cell, tap, LEFT, VSS_RAIL[0])
    drawing.rect(cell, "Metal1", VSS_RISER[0], VSS_RAIL[0] + 0.05, n_right + 0.3, VSS_RAIL[1] - 0.05)
    tap = drawing.device(layout, "ntap1", w=f"{p_right - p_left + 0.6:.2f}u", l="1u")
    drawing.place(cell, tap, p_left - 0.3, VDD_RAIL[0])
    drawing.rect(cell, "Metal1", p_left - 0.3, VDD_RAIL[0] + 0.05, p_right + 0.3, VDD_RAIL[1] - 0.05)
    drawing.rect(cell, "NWell", p_left - WELL_MARGIN, VDD_RAIL[0] + 0.3, p_right + WELL_MARGIN,
                 max(device["top"] for device in row if device["kind"] == "pmos") + WELL_MARGIN)
    for rail in (VDD_RAIL, VSS_RAIL):
        drawing.rect(cell, "Metal3", 0, rail[0], width, rail[1])
    rail_vias(cell, sum(VSS_RAIL) / 2, LEFT + 0.4, n_right, tank_lines)
    rail_vias(cell, sum(VDD_RAIL) / 2, p_left, p_right, tank_lines)
    ports["vdd"] = [("Metal3", 0, VDD_RAIL[0], width, VDD_RAIL[1])]

    # the ties above and below the ladder reach the vss rail through a riser at the left edge
    ties = ((lower_tie, side_right + 0.3), (upper_tie, ladder_right))
    for tie, right in ties:
        tap = drawing.device(layout, "ptap1", w=f"{right - LEFT:.2f}u", l="1u")
        drawing.place(cell, tap, LEFT, tie[0])
        drawing.rect(cell, "Metal1", VSS_RISER[0], tie[0] + 0.05, right, tie[1] - 0.05)
        drawing.via(cell, sum(VSS_RISER) / 2, sum(tie) / 2, "Metal1", "Metal3", columns=2, rows=2)
    drawing.rect(cell, "Metal3", VSS_RISER[0], VSS_RAIL[0], VSS_RISER[1], upper_tie[1])
    drawing.rect(cell, "Metal3", 0, upper_tie[0], width, upper_tie[1])
    ports["vss"] = [("Metal3", 0, VSS_RAIL[0], width, VSS_RAIL[1]),
                    ("Metal3", 0, upper_tie[0], width, upper_tie[1])]

    return cell, ports


if __name__ == "__main__":
    drawing.write_alone(lambda layout: draw(layout, DEVICES, LADDER, TRACKS, bank_tanks()),
                        "pclk_precharge")
