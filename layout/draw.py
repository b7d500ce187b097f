import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_PURPOSE = 25          # net labels on a metal's own layer number
DBU = 0.001


def um(value):
    return int(round(value / DBU))


def new_layout():
    layout = pya.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    number, purpose = LAYERS[name]
    return layout.layer(number, purpose)


def device(layout, kind, **params):
    """A variant of one of the kit's SG13_dev PCells. Sizes go as the kit's strings ('2u'),
    counts such as a via stack's columns as integers."""
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise ValueError(f"the kit has no PCell {kind}")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    """Place child with its origin at (x, y) um, turned by rotation degrees, then mirrored about x."""
    transform = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    return parent.insert(pya.DCellInstArray(child.cell_index(), transform))


def rect(cell, name, x1, y1, x2, y2):
    box = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def via(cell, x, y, bottom, top, columns=1, rows=1, top_columns=1, top_rows=1):
    """The kit's via_stack from bottom to top metal, centred on (x, y) um. The top_ counts are
    those of TopVia1."""
    stack = device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                   vn_columns=columns, vn_rows=rows, vt1_columns=top_columns, vt1_rows=top_rows)
    return place(cell, stack, x, y)


def label(cell, text, metal, x, y):
    """A net label on the metal's label layer; a port's label goes in the top cell."""
    number = LAYERS[metal][0]
    cell.shapes(cell.layout().layer(number, LABEL_PURPOSE)).insert(pya.Text(text, um(x), um(y)))


def bounds(cell, name):
    """Bounding box, in um, of one layer of a cell and everything below it."""
    box = cell.dbbox_per_layer(layer(cell.layout(), name))
    return box.left, box.bottom, box.right, box.top


def write_alone(draw_block, name):
    """Draw one block on its own, label its ports in its cell and write build/layout/NAME.gds."""
    layout = new_layout()
    cell, ports = draw_block(layout)
    for net, shapes in ports.items():
        metal, x1, y1, x2, y2 = shapes[0]
        label(cell, net, metal, (x1 + x2) / 2, (y1 + y2) / 2)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    path = os.path.join(root, "build", "layout", f"{name}.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box = cell.dbbox()
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {path}")
