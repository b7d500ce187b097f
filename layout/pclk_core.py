import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw
import driver
import precharge
import switch
import tanks

# FLOORPLAN, um
# The tank array fills the left side. The drivers sit at the bottom right with the enables on the
# leaf's lower edge, the switch bank above them and the precharge above the bank, so the gate nets
# and the tank nets each cross one channel. The tank nets leave their channel to the left, under
# the core, and rise to TopMetal1 buses beside the array.
GATE_CHANNEL = 8.0          # between the drivers' top and the bank's bottom
TANK_CHANNEL = 8.0          # between the bank's top and the precharge's bottom
TRACK_PITCH = 0.8           # Metal4 gate tracks
TANK_PITCH = 2.0            # Metal4 tank tracks
TANK_TRACK = 1.2
STRAP_WIDTH = 2.0           # Metal5 supply straps
BUS_CLEAR = 3.0             # from the array's bottom plate to the first bus
BUS_PITCH = 5.0             # TopMetal1 tank buses
BUS_WIDTH = 3.0
CORE_CLEAR = 3.0            # from the last bus to the core
VSS_BRIDGE = 4.0            # Metal5 from the bottom plate to the vss strap
EDGE_CLEAR = 1.5            # from the pre riser, or the drivers, to the leaf's right edge
STRIP_CLEAR = 1.0           # from the leaf's left edge to the precharge, in a strip
BAR_CLEAR = 1.0             # from the blocks' top to the vdd bar, in a strip
ARRAY_CLEAR = 1.5           # from the last tank track to the array, in a strip

PLAN = {
    "name": "pclk_core",
    "prefix": "pclk",       # of the block cells
    "arrangement": "stack",
    "array": tanks.ARRAY,
    "chains": driver.CHAINS,
    "switches": switch.DEVICES,
    "precharge": precharge.DEVICES,
    "ladder": precharge.LADDER,
    "tracks": precharge.TRACKS,
    "gates": ["g1", "g2", "g2b", "g3", "g3b", "g4", "g4b", "g5b"],
    "tanks": ["t1", "t2", "t3"],
    "enables": ["en1", "en2", "en3", "en4", "en5"],
}


def moved(ports, dx, dy, flip=None):
    """Ports of a block placed at (dx, dy), or with flip its height when it is mirrored top to bottom."""
    def y(value):
        return dy + (flip - value if flip is not None else value)

    return {net: [(metal, x1 + dx, min(y(y1), y(y2)), x2 + dx, max(y(y1), y(y2)))
                  for metal, x1, y1, x2, y2 in boxes]
            for net, boxes in ports.items()}


def centre(box):
    _, x1, y1, x2, y2 = box
    return (x1 + x2) / 2, (y1 + y2) / 2


def rise_to_metal3(cell, box, y, width):
    """A via from a Metal2 port up to Metal3 at height y, or nothing where the port is Metal3."""
    metal, x1, _, x2, _ = box
    if metal == "Metal2":
        columns = max(1, int((width + 0.01) // 0.5))
        draw.via(cell, (x1 + x2) / 2, y, "Metal2", "Metal3", columns=columns)


def track_order(nets, lower, upper, pitch):
    """Channel tracks from the bottom up. A net whose lower riser stands under another net's upper
    riser must take the lower track, or the two Metal3 risers would overlap."""
    below = {net: set() for net in nets}
    for net in nets:
        for other in nets:
            if net != other and any(abs(centre(low)[0] - centre(high)[0]) < 2 * pitch
                                    for low in lower[net] for high in upper[other]):
                below[other].add(net)
    order = []
    while len(order) < len(nets):
        ready = [net for net in nets if net not in order and below[net] <= set(order)]
        if not ready:
            raise RuntimeError("the channel's risers cross: no track order exists")
        order.append(ready[0])
    return order


def channel(cell, nets, lower, upper, bottom, top, widths, pitch, track, reach=None):
    """Join each net's ports on the lower blocks' top edges to its ports on the upper block's bottom
    edge (lists of port boxes by net): Metal3 risers from each port (widths: lower, upper) to the
    net's own Metal4 track. A net in reach has its track run on as far as that x."""
    order = track_order(nets, lower, upper, pitch)
    levels = {}
    for index, net in enumerate(order):
        y = bottom + pitch * (index + 1)
        levels[net] = y
        ends = []
        for box in lower[net]:
            x, y_low = centre(box)[0], box[4] - 0.35
            rise_to_metal3(cell, box, y_low, widths[0])
            draw.rect(cell, "Metal3", x - widths[0] / 2, y_low - 0.1, x + widths[0] / 2, y + track / 2)
            ends.append((x, widths[0]))
        for box in upper[net]:
            x, y_high = centre(box)[0], box[2] + 0.35
            rise_to_metal3(cell, box, y_high, widths[1])
            draw.rect(cell, "Metal3", x - widths[1] / 2, y - track / 2, x + widths[1] / 2, y_high + 0.1)
            ends.append((x, widths[1]))
        left = min(x - width / 2 for x, width in ends)
        right = max(x + width / 2 for x, width in ends)
        if reach is not None and net in reach:
            left = min(left, reach[net] - track / 2)
            right = max(right, reach[net] + track / 2)
        draw.rect(cell, "Metal4", left, y - track / 2, right, y + track / 2)
        for x, width in ends:
            draw.via(cell, x, y, "Metal3", "Metal4", columns=max(1, int((width + 0.01) // 0.5)))
    if bottom + pitch * (len(nets) + 1) > top:
        raise RuntimeError("the channel is too narrow for its tracks")
    return levels


def strap(cell, x, rails, bottom, top):
    """A Metal5 supply strap from bottom to top, with a via stack onto each Metal3 rail it crosses."""
    draw.rect(cell, "Metal5", x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, top)
    for _, x1, y1, x2, y2 in rails:
        if x1 < x - STRAP_WIDTH / 2 and x + STRAP_WIDTH / 2 < x2:
            draw.via(cell, x, (y1 + y2) / 2, "Metal3", "Metal5", columns=2, rows=2)


def assemble(plan):
    """Draws the blocks from the plan's tables, joins them and writes build/layout/NAME.gds."""
    layout = draw.new_layout()
    core = layout.create_cell(plan["name"])
    prefix = plan["prefix"]
    gates, tank_nets, enables = plan["gates"], plan["tanks"], plan["enables"]

    array, array_ports = tanks.draw(layout, plan["array"], f"{prefix}_tanks")
    drivers, driver_ports = driver.draw(layout, plan["chains"], f"{prefix}_driver")
    bank, bank_ports = switch.draw(layout, plan["switches"], f"{prefix}_switch")
    # Stacked, the precharge's tank lines step sideways to meet the bank's tank ports.
    targets = None
    if plan["arrangement"] == "stack":
        targets = {net: (bank_ports[net][0][1] + bank_ports[net][0][3]) / 2 for net in tank_nets}
    ladder, ladder_ports = precharge.draw(layout, plan["precharge"], plan["ladder"], plan["tracks"],
                                          targets, f"{prefix}_precharge")

    if plan["arrangement"] == "stack":
        # PLACEMENT
        array_right = array.dbbox().right
        buses = {net: array_right + BUS_CLEAR + BUS_WIDTH / 2 + index * BUS_PITCH
                 for index, net in enumerate(plan["array"]["tanks"])}
        core_x = max(buses.values()) + BUS_WIDTH / 2 + CORE_CLEAR
        driver_width = drivers.dbbox().width()
        bank_x = core_x + (driver_width - bank.dbbox().width()) / 2
        bank_y = drivers.dbbox().height() + GATE_CHANNEL
        ladder_x = bank_x + (bank.dbbox().width() - ladder.dbbox().width()) / 2
        ladder_y = bank_y + bank.dbbox().height() + TANK_CHANNEL
        draw.place(core, array, 0, 0)
        draw.place(core, drivers, core_x, 0)
        draw.place(core, bank, bank_x, bank_y)
        draw.place(core, ladder, ladder_x, ladder_y)
        driver_ports = moved(driver_ports, core_x, 0)
        bank_ports = moved(bank_ports, bank_x, bank_y)
        ladder_ports = moved(ladder_ports, ladder_x, ladder_y)

        # GATE NETS
        channel(core, gates, {net: driver_ports[net][:1] for net in gates},
                {net: bank_ports[net][:1] for net in gates},
                drivers.dbbox().height(), bank_y, (0.3, 0.3), TRACK_PITCH, 0.3)

        # TANK NETS
        # The tank nets carry the steps' charge, so they get wide tracks and TopMetal1 buses. Each
        # bus rises from its track to its own row's joint. The bottom row's bus sits nearest the
        # array, so no joint crosses another tank's bus.
        tank_levels = channel(core, tank_nets, {net: bank_ports[net][-1:] for net in tank_nets},
                              {net: ladder_ports[net][:1] for net in tank_nets},
                              bank_y + bank.dbbox().height(), ladder_y, (1.2, 0.6), TANK_PITCH,
                              TANK_TRACK, reach=buses)
        for net in plan["array"]["tanks"]:
            x, y = buses[net], tank_levels[net]
            joint = array_ports[net][0]
            if net == plan["array"]["tanks"][0]:
                joint_y = min(max(y, joint[2] + BUS_WIDTH), joint[4] - BUS_WIDTH)
            else:
                joint_y = centre(joint)[1]
            draw.via(core, x, y, "Metal4", "TopMetal1", columns=2, rows=2, top_columns=2, top_rows=2)
            draw.rect(core, "TopMetal1", x - BUS_WIDTH / 2, min(y, joint_y) - BUS_WIDTH / 2,
                      x + BUS_WIDTH / 2, max(y, joint_y) + BUS_WIDTH / 2)
            draw.rect(core, "TopMetal1", joint[1], joint_y - BUS_WIDTH / 2, x + BUS_WIDTH / 2,
                      joint_y + BUS_WIDTH / 2)

        # SUPPLIES
        # vss takes the strap nearer the array, which joins the bottom plate along the lower edge.
        top = ladder_y + ladder.dbbox().height()
        inset = STRAP_WIDTH / 2 + 0.5
        straps = {"vss": bank_x + inset, "vdd": bank_x + bank.dbbox().width() - inset}
        for net, x in straps.items():
            rails = driver_ports[net] + bank_ports[net] + ladder_ports[net]
            strap(core, x, rails, 0, top)
            draw.label(core, net, "Metal5", x, top - 1.0)
        draw.rect(core, "Metal5", array_right - 1.0, 0, straps["vss"], VSS_BRIDGE)

        # pre comes down beside the enables at their own pitch, so the six control pins share the
        # lower edge. pc runs straight from the bank to the right edge.
        en_x = [centre(driver_ports[net][0])[0] for net in enables]
        pre_x = en_x[-1] + (en_x[-1] - en_x[-2])
        edge_x = pre_x + EDGE_CLEAR

    else:
        # PLACEMENT
        # The drivers sit at the lower right with the bank right-aligned above them, so pc leaves
        # the bank close to the leaf's right edge. The precharge stands at the left, mirrored so
        # that its tank lines face up, with its top level with the bank's.
        array_width = array.dbbox().width()
        driver_width = drivers.dbbox().width()
        core_x = array_width - EDGE_CLEAR - driver_width
        bank_x = core_x + driver_width - bank.dbbox().width()
        bank_y = drivers.dbbox().height() + GATE_CHANNEL
        blocks_top = bank_y + bank.dbbox().height()
        ladder_x = STRIP_CLEAR
        ladder_height = ladder.dbbox().height()
        bar = (blocks_top + BAR_CLEAR, blocks_top + BAR_CLEAR + STRAP_WIDTH)
        channel_top = bar[1] + TANK_PITCH * (len(tank_nets) + 1)
        array_y = channel_top + ARRAY_CLEAR
        draw.place(core, array, 0, array_y)
        draw.place(core, drivers, core_x, 0)
        draw.place(core, bank, bank_x, bank_y)
        draw.place(core, ladder, ladder_x, blocks_top, mirror=True)
        driver_ports = moved(driver_ports, core_x, 0)
        bank_ports = moved(bank_ports, bank_x, bank_y)
        ladder_ports = moved(ladder_ports, ladder_x, blocks_top - ladder_height, flip=ladder_height)
        array_ports = moved(array_ports, 0, array_y)

        # GATE NETS
        channel(core, gates, {net: driver_ports[net][:1] for net in gates},
                {net: bank_ports[net][:1] for net in gates},
                drivers.dbbox().height(), bank_y, (0.3, 0.3), TRACK_PITCH, 0.3)

        # TANK NETS
        # Each tank's track runs under the array from the bank and the precharge to its own
        # column, where a TopMetal1 drop comes down from the column's first unit.
        drops = {net: centre(array_ports[net][0])[0] for net in tank_nets}
        tank_levels = channel(core, tank_nets,
                              {net: bank_ports[net][-1:] + ladder_ports[net] for net in tank_nets},
                              {net: [] for net in tank_nets}, bar[1], channel_top, (0.6, 0.6),
                              TANK_PITCH, TANK_TRACK, reach=drops)
        buses = drops
        for net in tank_nets:
            x, y = drops[net], tank_levels[net]
            draw.via(core, x, y, "Metal4", "TopMetal1", columns=2, rows=2, top_columns=2, top_rows=2)
            draw.rect(core, "TopMetal1", x - BUS_WIDTH / 2, y - BUS_WIDTH / 2, x + BUS_WIDTH / 2,
                      array_ports[net][0][4])

        # SUPPLIES
        # Each group of blocks has its own pair of straps. The vss straps rise to the array's
        # bottom plate, and the vdd straps end on a Metal4 bar under the tank channel.
        inset = STRAP_WIDTH / 2 + 0.5
        groups = [(bank_x, bank.dbbox().width(), driver_ports, bank_ports),
                  (ladder_x, ladder.dbbox().width(), ladder_ports)]
        ends = []
        for x0, width, *group in groups:
            for net, x in (("vss", x0 + inset), ("vdd", x0 + width - inset)):
                if any(abs(x - drop) < BUS_WIDTH + STRAP_WIDTH for drop in drops.values()):
                    raise RuntimeError(f"a {net} strap meets a tank drop at x = {x:.2f}")
                rails = [box for ports in group for box in ports[net]]
                strap(core, x, rails, 0, array_y + 1.0 if net == "vss" else bar[1])
                draw.label(core, net, "Metal5", x, bar[0] - 1.0)
                if net == "vdd":
                    draw.via(core, x, sum(bar) / 2, "Metal4", "Metal5", columns=2, rows=2)
                    ends.append(x)
        draw.rect(core, "Metal4", min(ends) - STRAP_WIDTH / 2, bar[0], max(ends) + STRAP_WIDTH / 2, bar[1])

        # pre comes down beside the enables at their own pitch, on the precharge's side.
        en_x = [centre(driver_ports[net][0])[0] for net in enables]
        pre_x = en_x[0] - (en_x[1] - en_x[0])
        edge_x = array_width

    # PINS
    _, pre_x1, pre_y1, _, pre_y2 = ladder_ports["pre"][0]
    pre_y = (pre_y1 + pre_y2) / 2
    draw.rect(core, "Metal2", pre_x1, pre_y1, pre_x + 0.2, pre_y2)
    draw.via(core, pre_x, pre_y, "Metal2", "Metal3")
    draw.rect(core, "Metal3", pre_x - 0.2, 1.3, pre_x + 0.2, pre_y + 0.2)
    draw.via(core, pre_x, 1.5, "Metal2", "Metal3")
    draw.rect(core, "Metal2", pre_x - 0.15, 0, pre_x + 0.15, 1.8)
    _, pc_x1, pc_y1, _, pc_y2 = bank_ports["pc"][0]
    draw.rect(core, "Metal2", pc_x1, pc_y1, edge_x, pc_y2)

    for net in enables:
        draw.label(core, net, "Metal2", *centre(driver_ports[net][0]))
    draw.label(core, "pre", "Metal2", pre_x, 0.5)
    draw.label(core, "pc", "Metal2", edge_x - 0.5, (pc_y1 + pc_y2) / 2)
    for net in tank_nets:
        draw.label(core, net, "TopMetal1", buses[net], tank_levels[net])

    output = os.path.join("build", "layout", f"{plan['name']}.gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    box = core.dbbox()
    print(f"{plan['name']}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    assemble(PLAN)
