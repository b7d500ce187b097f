import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw as drawing

# UNITS
# Four 74.11 um squares make each 33 pF tank, within the 75 um side that the kit models.
ARRAY = {
    "side": "74.11u",
    "units": 4,             # a tank's units, in one row
    "tanks": ["t1", "t2", "t3"],    # bottom row first
    "upright": False,       # each tank a row of units, or a column
}

# FLOORPLAN, um
BRIDGE = 20.0               # width of the TopMetal1 joint between neighbouring units


def unit_frame(layout, side):
    """One cmim unit and the bounds of its bottom plate (Metal5) and top plate (TopMetal1)."""
    unit = drawing.device(layout, "cmim", w=side, l=side)
    return unit, drawing.bounds(unit, "Metal5"), drawing.bounds(unit, "TopMetal1")


def draw(layout, array, name="pclk_tanks"):
    """One tank a row of cmim units from the bottom up, or with upright one tank a column from the
    left. The bottom plates abut into one Metal5 plate on vss, and each tank's top plates are
    joined on TopMetal1. Ports: each tank's joint at the right end of its row, or the lower edge of
    its column's first unit, and the Metal5 plate."""
    cell = layout.create_cell(name)
    unit, plate, top = unit_frame(layout, array["side"])
    pitch = plate[2] - plate[0]
    units = array["units"]
    ports = {}

    # UNIT ROWS
    # The units abut on Metal5, so the bottom plates merge with no gap to fill.
    if not array["upright"]:
        for row, net in enumerate(array["tanks"]):
            y = row * pitch - plate[1]
            for column in range(units):
                drawing.place(cell, unit, column * pitch - plate[0], y)
            middle = y + (top[1] + top[3]) / 2
            for column in range(units - 1):
                left = column * pitch - plate[0] + top[2] - 1.0
                right = (column + 1) * pitch - plate[0] + top[0] + 1.0
                drawing.rect(cell, "TopMetal1", left, middle - BRIDGE / 2, right, middle + BRIDGE / 2)
            edge = (units - 1) * pitch - plate[0] + top[2]
            ports[net] = [("TopMetal1", edge - 1.0, y + top[1], edge, y + top[3])]
        width, height = units * pitch, len(array["tanks"]) * pitch

    # UNIT COLUMNS
    else:
        for column, net in enumerate(array["tanks"]):
            x = column * pitch - plate[0]
            for row in range(units):
                drawing.place(cell, unit, x, row * pitch - plate[1])
            middle = x + (top[0] + top[2]) / 2
            for row in range(units - 1):
                bottom = row * pitch - plate[1] + top[3] - 1.0
                upper = (row + 1) * pitch - plate[1] + top[1] + 1.0
                drawing.rect(cell, "TopMetal1", middle - BRIDGE / 2, bottom, middle + BRIDGE / 2, upper)
            edge = top[1] - plate[1]
            ports[net] = [("TopMetal1", x + top[0], edge, x + top[2], edge + 1.0)]
        width, height = len(array["tanks"]) * pitch, units * pitch

    # BOTTOM PLATE
    drawing.rect(cell, "Metal5", 0, 0, width, height)
    ports["vss"] = [("Metal5", 0, 0, width, height)]

    return cell, ports


if __name__ == "__main__":
    drawing.write_alone(lambda layout: draw(layout, ARRAY), "pclk_tanks")
