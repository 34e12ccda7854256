#!/usr/bin/env python3
"""Count violations of two SG13G2 rules in GDS files: LU.b and the space beside wide metal."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype of each drawing layer, from the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)
BIPOLAR = (26, 0)

# The kit's bipolar PCells; a placed variant is named NAME or NAME$N in the GDS.
KIT_BIPOLARS = ("npn13G2", "npn13G2L", "npn13G2V", "pnpMPA")
METAL = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# SG13G2 Layout Rules, 7.2 Latch-up
TIE_REACH_UM = 20.0

# SG13G2 Layout Rules, 5.16 Metal1, 5.17 Metal(n=2-5) and 5.25 TopMetal2:
# (rule, layer, a line wider than this, parallel run longer than this, least space), in um
WIDE_METAL_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (rule, name, width, run, space)
    for name in ("Metal2", "Metal3", "Metal4", "Metal5")
    for rule, width, run, space in (("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# sides of the polygon that stands for a circle in the tie reach
CIRCLE_SIDES = 256


class LayoutError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def netlist_cells(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such netlist")
    names = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


def circle(radius):
    # Vertices lie on the circle, with four of them on the axes, so reach along x and y is exact.
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def lu_b_violations(layout, cell):
    """Pieces of N+ Activ in PWell that lie more than 20 um from every substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)

    # PWell is everything outside NWell and PWell:block
    extent = db.Region(cell.bbox())
    pwell = extent - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)

    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    if nplus.is_empty():
        return 0
    if ties.is_empty():
        return nplus.count()

    reach = ties.minkowski_sum(circle(to_dbu(layout, TIE_REACH_UM))).merged()
    return (nplus - reach).merged().count()


def device_cells(layout, cell):
    """Indexes of the kit's bipolar cells below `cell` that draw the bipolar device marker themselves.

    A cell of another name gets no exemption, whatever it draws.
    """
    index = layout.find_layer(*BIPOLAR)
    if index is None:
        return []
    return [child for child in cell.called_cells()
            if layout.cell(child).name.split("$")[0] in KIT_BIPOLARS
            and not layout.cell(child).shapes(index).is_empty()]


def device_region(layout, cell, spec, devices):
    """The shapes on `spec` that the cells `devices` draw, wherever they are placed in `cell`."""
    index = layout.find_layer(*spec)
    if index is None or not devices:
        return db.Region()
    shapes = cell.begin_shapes_rec(index)
    shapes.unselect_all_cells()
    shapes.select_cells(devices)
    return db.Region(shapes).merged()


def gaps(checked, metal, width, run, space, layout):
    """Marker polygons of the gaps in `metal` narrower than `space` beside parts of `checked` wider
    than `width`."""
    # An opening by half the width keeps only what is wider than the width.
    half = to_dbu(layout, width / 2)
    wide = checked.sized(-half).sized(half) & checked
    if wide.is_empty():
        return db.Region()

    # No shielding, because the wide part's own line would shield every gap beside it.
    pairs = wide.separation_check(
        metal, to_dbu(layout, space), False, db.Metrics.Projection, None,
        to_dbu(layout, run) + 1, None, False)
    return pairs.polygons().merged()


def wide_metal_violations(layout, cell):
    """Gaps next to a wide line that are narrower than its rule over a long enough run, by rule.

    A gap is counted apart only when the same gap is found among the shapes of the kit's bipolar
    device cells alone, so both of its sides are the kit's drawing. A gap with one side of ours
    counts, wherever it lies.
    """
    devices = device_cells(layout, cell)
    counts = {}
    in_devices = 0
    for rule, name, width, run, space in WIDE_METAL_RULES:
        metal = region(layout, cell, METAL[name])
        kit = device_region(layout, cell, METAL[name], devices)
        if name == "TopMetal2":
            inductor = region(layout, cell, INDUCTOR)
            metal_checked, kit_checked = metal - inductor, kit - inductor
        else:
            metal_checked, kit_checked = metal, kit

        markers = gaps(metal_checked, metal, width, run, space, layout)
        kit_markers = gaps(kit_checked, kit, width, run, space, layout)
        inside = markers.inside(kit_markers) if not kit_markers.is_empty() else db.Region()
        in_devices += inside.count()
        counts[f"{rule} {name}"] = markers.count() - inside.count()
    return counts, in_devices


def measure(path, cells=None):
    layout, cell = read(path)
    if cells is not None and cell.name.lower() not in cells:
        raise LayoutError(f"{path}: top cell {cell.name} is not in the netlist")
    by_rule, in_devices = wide_metal_violations(layout, cell)
    return {
        "lu_b_violations": lu_b_violations(layout, cell),
        "wide_metal_violations": sum(by_rule.values()),
        "wide_metal_in_devices": in_devices,
    }, by_rule


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", help="GDS files, each with one top cell")
    parser.add_argument("--netlist", help="netlist that must define each layout's top cell")
    parser.add_argument("--by-rule", action="store_true", help="also print each wide-metal rule")
    arguments = parser.parse_args(argv)

    cells = None
    if arguments.netlist:
        try:
            cells = netlist_cells(arguments.netlist)
        except LayoutError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            return 2

    failed = False
    for path in arguments.layouts:
        try:
            figures, by_rule = measure(path, cells)
        except LayoutError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"# {path}")
        for name, value in figures.items():
            print(f"{name} = {value}")
        if arguments.by_rule:
            for rule, value in by_rule.items():
                print(f"# {rule}: {value}")
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
