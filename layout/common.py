"""Drawing helpers shared by the RASLO analog cells. Coordinates are in um."""

import klayout.db as db

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
}


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def device(layout, name, **params):
    """The kit's PCell `name` with `params`. KLayout reuses a variant whose values are equal."""
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise ValueError(f"no PCell {name} in {LIBRARY}")
    return cell


def place(parent, child, x, y, angle=0, mirror=False):
    """Instance of `child` with its origin at (x, y), turned by `angle` degrees."""
    trans = db.DCplxTrans(1.0, angle, mirror, x, y)
    return parent.insert(db.DCellInstArray(child.cell_index(), trans))


def box(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layer(layout, name)).insert(db.DBox(x1, y1, x2, y2))


def via(cell, bottom, top, x, y, columns=1, rows=1):
    """The kit's via stack from metal `bottom` to `top`, centred on (x, y).

    A single via from Metal1 to Metal3 leaves its Metal2 under the minimum area (M2.d),
    so such stacks take two columns and two rows.
    """
    stack = device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                   vn_columns=columns, vn_rows=rows)
    return place(cell, stack, x, y)


def label(cell, metal, text, x1, y1, x2, y2):
    """Port `text` on `metal`: a pin shape and its text, both on the metal's pin layer."""
    layout = cell.layout()
    pin = layer(layout, metal + ".pin")
    cell.shapes(pin).insert(db.DBox(x1, y1, x2, y2))
    cell.shapes(pin).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))
