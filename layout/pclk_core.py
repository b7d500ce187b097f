import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw
import driver
import precharge
import switch

OUTPUT = "build/layout/pclk_core.gds"

# FLOORPLAN, um
# The drivers sit at the bottom with the enables on their lower edge, the switch bank above them,
# and the precharge above the bank, so the gate nets and the tank nets each cross one channel.
GATE_CHANNEL = 8.0          # between the drivers' top and the bank's bottom
TANK_CHANNEL = 5.0          # between the bank's top and the precharge's bottom
TRACK_PITCH = 0.8           # Metal4 tracks in a channel
STRAP_WIDTH = 2.0           # Metal5 supply straps
GATES = ["g1", "g2", "g2b", "g3", "g3b", "g4", "g4b", "g5b"]
TANKS = ["t1", "t2", "t3"]


def moved(ports, dx, dy):
    return {net: [(metal, x1 + dx, y1 + dy, x2 + dx, y2 + dy) for metal, x1, y1, x2, y2 in boxes]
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


def track_order(nets, lower, upper):
    """Channel tracks from the bottom up. A net whose lower riser stands under another net's upper
    riser must take the lower track, or the two Metal3 risers would overlap."""
    below = {net: set() for net in nets}
    for net in nets:
        for other in nets:
            if net != other and abs(centre(lower[net])[0] - centre(upper[other])[0]) < 2 * TRACK_PITCH:
                below[other].add(net)
    order = []
    while len(order) < len(nets):
        ready = [net for net in nets if net not in order and below[net] <= set(order)]
        if not ready:
            raise RuntimeError("the channel's risers cross: no track order exists")
        order.append(ready[0])
    return order


def channel(cell, nets, lower, upper, bottom, top, width, columns):
    """Join each net's port on the lower block's top edge to its port on the upper block's bottom
    edge: Metal3 risers from each port to the net's own Metal4 track."""
    order = track_order(nets, lower, upper)
    levels = {}
    for index, net in enumerate(order):
        y = bottom + TRACK_PITCH * (index + 1)
        levels[net] = y
        (x_low, _), (x_high, _) = centre(lower[net]), centre(upper[net])
        y_low = lower[net][4] - 0.35
        y_high = upper[net][2] + 0.35
        rise_to_metal3(cell, lower[net], y_low, width)
        rise_to_metal3(cell, upper[net], y_high, width)
        draw.rect(cell, "Metal3", x_low - width / 2, y_low - 0.1, x_low + width / 2, y + width / 2)
        draw.rect(cell, "Metal3", x_high - width / 2, y - width / 2, x_high + width / 2, y_high + 0.1)
        draw.rect(cell, "Metal4", min(x_low, x_high) - width / 2, y - width / 2,
                  max(x_low, x_high) + width / 2, y + width / 2)
        draw.via(cell, x_low, y, "Metal3", "Metal4", columns=columns)
        draw.via(cell, x_high, y, "Metal3", "Metal4", columns=columns)
    if bottom + TRACK_PITCH * (len(nets) + 1) > top:
        raise RuntimeError("the channel is too narrow for its tracks")
    return levels


def strap(cell, x, rails, bottom, top):
    """A Metal5 supply strap from bottom to top, with a via stack onto each Metal3 rail it crosses."""
    draw.rect(cell, "Metal5", x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, top)
    for _, x1, y1, x2, y2 in rails:
        if x1 < x - STRAP_WIDTH / 2 and x + STRAP_WIDTH / 2 < x2:
            draw.via(cell, x, (y1 + y2) / 2, "Metal3", "Metal5", columns=2, rows=2)


def main():
    layout = draw.new_layout()
    core = layout.create_cell("pclk_core")

    drivers, driver_ports = driver.draw(layout)
    bank, bank_ports = switch.draw(layout)
    ladder, ladder_ports = precharge.draw(layout)

    # PLACEMENT
    driver_width = drivers.dbbox().width()
    bank_x = (driver_width - bank.dbbox().width()) / 2
    bank_y = drivers.dbbox().height() + GATE_CHANNEL
    ladder_x = bank_x + (bank.dbbox().width() - ladder.dbbox().width()) / 2
    ladder_y = bank_y + bank.dbbox().height() + TANK_CHANNEL
    draw.place(core, drivers, 0, 0)
    draw.place(core, bank, bank_x, bank_y)
    draw.place(core, ladder, ladder_x, ladder_y)
    driver_ports = moved(driver_ports, 0, 0)
    bank_ports = moved(bank_ports, bank_x, bank_y)
    ladder_ports = moved(ladder_ports, ladder_x, ladder_y)

    # GATE NETS
    channel(core, GATES, {net: driver_ports[net][0] for net in GATES},
            {net: bank_ports[net][0] for net in GATES},
            drivers.dbbox().height(), bank_y, 0.3, 1)

    # TANK NETS
    # The tank nets carry the steps' charge, so they get wide risers and tracks.
    tank_levels = channel(core, TANKS, {net: bank_ports[net][-1] for net in TANKS},
                          {net: ladder_ports[net][0] for net in TANKS},
                          bank_y + bank.dbbox().height(), ladder_y, 0.6, 1)

    # SUPPLIES
    top = ladder_y + ladder.dbbox().height()
    inset = STRAP_WIDTH / 2 + 0.5
    for net, x in (("vdd", bank_x + inset), ("vss", bank_x + bank.dbbox().width() - inset)):
        rails = driver_ports[net] + bank_ports[net] + ladder_ports[net]
        strap(core, x, rails, 0, top)
        draw.label(core, net, "Metal5", x, top - 1.0)

    # PINS
    for net in ["en1", "en2", "en3", "en4", "en5"]:
        draw.label(core, net, "Metal2", *centre(driver_ports[net][0]))
    draw.label(core, "pre", "Metal2", *centre(ladder_ports["pre"][0]))
    draw.label(core, "pc", "Metal2", *centre(bank_ports["pc"][0]))
    for net in TANKS:
        x = centre(bank_ports[net][-1])[0]
        draw.label(core, net, "Metal4", x, tank_levels[net])

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


main()
