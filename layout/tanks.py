import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw as drawing

# UNITS
# Four 74.11 um squares make each 33 pF tank, within the 75 um side that the kit models.
UNIT_SIDE = "74.11u"
UNITS = 4
TANKS = ["t1", "t2", "t3"]  # bottom row first

# FLOORPLAN, um
BRIDGE = 20.0               # height of the TopMetal1 joint between neighbouring units


def unit_frame(layout):
    """One cmim unit and the bounds of its bottom plate (Metal5) and top plate (TopMetal1)."""
    unit = drawing.device(layout, "cmim", w=UNIT_SIDE, l=UNIT_SIDE)
    return unit, drawing.bounds(unit, "Metal5"), drawing.bounds(unit, "TopMetal1")


def draw(layout):
    """Three rows of four cmim units, one row a tank. The bottom plates abut into one Metal5
    plate on vss, and each row's top plates are joined on TopMetal1. Ports: each tank's joint at
    the right end of its row, and the Metal5 plate."""
    cell = layout.create_cell("pclk_tanks")
    unit, plate, top = unit_frame(layout)
    pitch = plate[2] - plate[0]
    ports = {}

    # UNIT ROWS
    # The units abut on Metal5, so the bottom plates merge with no gap to fill.
    for row, net in enumerate(TANKS):
        y = row * pitch - plate[1]
        for column in range(UNITS):
            drawing.place(cell, unit, column * pitch - plate[0], y)
        middle = y + (top[1] + top[3]) / 2
        for column in range(UNITS - 1):
            left = column * pitch - plate[0] + top[2] - 1.0
            right = (column + 1) * pitch - plate[0] + top[0] + 1.0
            drawing.rect(cell, "TopMetal1", left, middle - BRIDGE / 2, right, middle + BRIDGE / 2)
        edge = (UNITS - 1) * pitch - plate[0] + top[2]
        ports[net] = [("TopMetal1", edge - 1.0, y + top[1], edge, y + top[3])]

    # BOTTOM PLATE
    width = UNITS * pitch
    height = len(TANKS) * pitch
    drawing.rect(cell, "Metal5", 0, 0, width, height)
    ports["vss"] = [("Metal5", 0, 0, width, height)]

    return cell, ports


if __name__ == "__main__":
    drawing.write_alone(draw, "pclk_tanks")
