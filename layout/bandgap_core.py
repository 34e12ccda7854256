"""RASLO bandgap core: the npn13G2 array of 8 against 64 units and its rppd resistors."""

from layout.common import box, device, label, place, via

# npn array
# Neighbouring units share the substrate ring of the PCell, so the pitch is the ring less one side.
PITCH_X = 5.8
PITCH_Y = 6.21
COLUMNS = 14
ROWS = 8
RING_X = 2.9
RING = (-3.15, -3.13, 3.15, 3.58)
TRACK = 1.8
TIE = 0.78
TIE_GAP = 0.6
# The PCell's emitter strap is 0.7 um wide and 1.555 um long, so a strap of ours beside it
# needs 0.22 um (M1.e); the collector-to-base straps start 0.25 um from its edge at 0.35 um.
STRAP_IN = 0.6

# resistor bank, left to right: name, segments, segment length in um
RESISTORS = [
    ("R1", 7, 47.43),
    ("R2", 7, 47.43),
    ("R3", 1, 46.4),
    ("RT", 12, 47.75),
    ("RB", 16, 48.5),
]
DUMMY_LENGTH = 48.5
RES_PITCH = 1.3
RES_APART = 1.82
RES_X = 85.0
RES_Y = -1.0
HEAD = 0.43

# Metal4 buses between the array and the resistors
VA_BUS = (80.6, 81.6)
VBE_BUS = (82.1, 83.1)


# eight 3 by 3 tiles, each with a small-side unit in its middle, inside a ring of dummies
def unit_kind(column, row):
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return "dummy"
    if (column - 1) % 3 == 1 and (row - 1) % 3 == 1:
        return "small"
    return "large"


# The PCell has its collector pad above the emitter, its base pad below, and the emitter
# on Metal2. Small-side collectors rise to the upper Metal3 track, large-side ones to the lower.
def draw_unit(cell, npn, x, y, kind):
    place(cell, npn, x, y)

    # collector to base, on both sides of the emitter
    for side in (-1, 1):
        box(cell, "Metal1", x + side * STRAP_IN, y - 1.26, x + side * 0.925, y + 1.25)

    if kind == "dummy":
        box(cell, "Metal1", x - 0.925, y - 0.2, x + 0.925, y + 0.2)
    elif kind == "small":
        box(cell, "Metal1", x - 0.925, y + 1.01, x + 0.925, y + TRACK + 0.5)
        via(cell, "Metal1", "Metal3", x, y + TRACK, columns=2, rows=2)
    else:
        box(cell, "Metal1", x - 0.925, y - TRACK - 0.5, x + 0.925, y - 1.02)
        via(cell, "Metal1", "Metal3", x, y - TRACK, columns=2, rows=2)


def draw_array(cell):
    """npn units, their tracks and the tie ring; returns the outline of the ring."""
    layout = cell.layout()
    npn = device(layout, "npn13G2", Nx=1)
    left = RING[0] - TIE_GAP - TIE
    bottom = RING[1] - TIE_GAP - TIE
    right = (COLUMNS - 1) * PITCH_X + RING[2] + TIE_GAP + TIE
    top = (ROWS - 1) * PITCH_Y + RING[3] + TIE_GAP + TIE

    for row in range(ROWS):
        y = row * PITCH_Y
        for column in range(COLUMNS):
            draw_unit(cell, npn, column * PITCH_X, y, unit_kind(column, row))

        # ring contacts on the shared sides, tied to the emitter strap
        for column in range(COLUMNS + 1):
            x = column * PITCH_X - RING_X
            box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            box(cell, "Metal1", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
            via(cell, "Metal1", "Metal2", x, y, columns=1, rows=1)
        box(cell, "Metal2", left, y - 0.6, right, y + 0.6)

        # collector tracks
        if 0 < row < ROWS - 1:
            box(cell, "Metal3", PITCH_X - 1.0, y - TRACK - 0.25, VBE_BUS[1], y - TRACK + 0.25)
            via(cell, "Metal3", "Metal4", sum(VBE_BUS) / 2, y - TRACK, columns=2, rows=1)
        if unit_kind(2, row) == "small":
            box(cell, "Metal3", PITCH_X - 1.0, y + TRACK - 0.25, VA_BUS[1], y + TRACK + 0.25)
            via(cell, "Metal3", "Metal4", sum(VA_BUS) / 2, y + TRACK, columns=2, rows=1)

    # substrate ties around the array, under a ring of Metal2
    side = device(layout, "ptap1", w=f"{TIE}u", l=f"{top - bottom - 2 * TIE:.2f}u")
    across = device(layout, "ptap1", w=f"{right - left:.2f}u", l=f"{TIE}u")
    place(cell, side, left, bottom + TIE)
    place(cell, side, right - TIE, bottom + TIE)
    place(cell, across, left, bottom)
    place(cell, across, left, top - TIE)
    inset = 0.14
    box(cell, "Metal1", left + inset, bottom + inset, left + TIE - inset, top - inset)
    box(cell, "Metal1", right - TIE + inset, bottom + inset, right - inset, top - inset)
    box(cell, "Metal1", left + inset, bottom + inset, right - inset, bottom + TIE - inset)
    box(cell, "Metal1", left + inset, top - TIE + inset, right - inset, top - inset)
    box(cell, "Metal2", left, bottom, left + TIE, top)
    box(cell, "Metal2", right - TIE, bottom, right, top)
    box(cell, "Metal2", left, bottom, right, bottom + TIE)
    box(cell, "Metal2", left, top - TIE, right, top)
    for y in (bottom + TIE / 2, top - TIE / 2):
        for x in (left + TIE / 2, (left + right) / 2, right - TIE / 2):
            via(cell, "Metal1", "Metal2", x, y, columns=1, rows=1)
    for row in range(ROWS - 1):
        for x in (left + TIE / 2, right - TIE / 2):
            via(cell, "Metal1", "Metal2", x, (row + 0.5) * PITCH_Y, columns=1, rows=1)

    label(cell, "Metal2", "vss", left, bottom, left + TIE, bottom + 2.0)
    return left, bottom, right, top


def draw_resistors(cell, vss_strap):
    """Segments in series, each resistor starting at its top; returns the heights of the via rows."""
    layout = cell.layout()
    segments = [("dummy", DUMMY_LENGTH)]
    for name, count, length in RESISTORS:
        segments += [(name, length)] * count
    segments.append(("dummy", DUMMY_LENGTH))

    # Segments of unequal length stand apart by the SalBlock space, so that no contact head
    # lies beside another segment's SalBlock.
    columns = {}
    x = RES_X
    for index, (name, length) in enumerate(segments):
        if index and length != segments[index - 1][1]:
            x += RES_APART - RES_PITCH
        place(cell, device(layout, "rppd", w="1u", l=f"{length}u"), x, RES_Y)
        columns.setdefault(name, []).append(x)
        x += RES_PITCH
    lengths = {name: length for name, count, length in RESISTORS}
    head_top = RES_Y + DUMMY_LENGTH + HEAD
    low = RES_Y - 1.8
    bus = (head_top + 0.5, head_top + 1.3)
    high = head_top + 2.3

    def stub(x, y1, y2):
        box(cell, "Metal1", x + 0.02, min(y1, y2), x + 0.98, max(y1, y2))

    def pad(x, y1, y2, name):
        box(cell, "Metal2", x - 0.3, y1, x + 1.3, y2)
        label(cell, "Metal2", name, x - 0.3, y1, x + 1.3, y2)

    # series joints
    for name, count, length in RESISTORS:
        xs = columns[name]
        for k in range(count - 1):
            y = RES_Y - HEAD if k % 2 == 0 else RES_Y + length
            box(cell, "Metal1", xs[k] + 0.02, y, xs[k + 1] + 0.98, y + HEAD)

    # vbg along the top
    for name in ("R1", "R2", "RT"):
        x = columns[name][0]
        stub(x, RES_Y + lengths[name], bus[1])
        via(cell, "Metal1", "Metal2", x + 0.5, sum(bus) / 2, columns=1, rows=2)
    box(cell, "Metal2", columns["R1"][0], bus[0], columns["RT"][0] + 1.0, bus[1])
    label(cell, "Metal2", "vbg", columns["R1"][0], bus[0], columns["R1"][0] + 2.0, bus[1])

    # va from the end of R1
    x = columns["R1"][-1]
    stub(x, RES_Y, low - 0.4)
    via(cell, "Metal1", "Metal3", x + 0.5, low, columns=2, rows=2)
    box(cell, "Metal3", VA_BUS[0], low - 0.3, x + 0.8, low + 0.3)

    # vb where R2 meets R3
    x = columns["R3"][0]
    box(cell, "Metal1", columns["R2"][-1] + 0.02, RES_Y - HEAD, x + 0.98, RES_Y)
    stub(x, RES_Y, low - 0.4)
    via(cell, "Metal1", "Metal2", x + 0.5, low, columns=2, rows=2)
    pad(x, low - 0.4, low + 0.4, "vb")

    # vbe_b from the top of R3
    stub(x, RES_Y + lengths["R3"], high + 0.4)
    via(cell, "Metal1", "Metal3", x + 0.5, high, columns=2, rows=2)
    box(cell, "Metal3", VBE_BUS[0], high - 0.3, x + 0.8, high + 0.3)

    # vtap where RT meets RB
    x_end, x_start = columns["RT"][-1], columns["RB"][0]
    rb_top = RES_Y + lengths["RB"]
    stub(x_end, RES_Y + lengths["RT"], rb_top + HEAD)
    box(cell, "Metal1", x_end + 0.02, rb_top, x_start + 0.98, rb_top + HEAD)
    stub(x_start, rb_top, bus[1])
    via(cell, "Metal1", "Metal2", x_start + 0.5, sum(bus) / 2, columns=1, rows=2)
    pad(x_start, bus[0], bus[1], "vtap")

    # dummies shorted on vss, which also takes the end of RB
    x_last, x_dummy = columns["RB"][-1], columns["dummy"][1]
    box(cell, "Metal1", x_last + 0.02, rb_top, x_dummy + 0.98, rb_top + HEAD)
    for x in columns["dummy"]:
        stub(x, head_top, vss_strap[1])
        via(cell, "Metal1", "Metal2", x + 0.5, (vss_strap[1] + vss_strap[2]) / 2, columns=1, rows=2)
    box(cell, "Metal2", vss_strap[0], vss_strap[1], x_dummy + 1.0, vss_strap[2])
    return low, high


def draw(layout):
    cell = layout.create_cell("bandgap_core")
    left, bottom, right, top = draw_array(cell)
    low, high = draw_resistors(cell, (right - TIE, bottom, bottom + TIE))

    # collector buses
    va_top = max(row * PITCH_Y for row in range(ROWS) if unit_kind(2, row) == "small") + TRACK + 0.3
    box(cell, "Metal4", VA_BUS[0], low - 0.3, VA_BUS[1], va_top)
    via(cell, "Metal3", "Metal4", sum(VA_BUS) / 2, low, columns=2, rows=2)
    label(cell, "Metal4", "va", VA_BUS[0], low - 0.3, VA_BUS[1], low + 1.7)
    box(cell, "Metal4", VBE_BUS[0], PITCH_Y - TRACK - 0.3, VBE_BUS[1], high + 0.3)
    via(cell, "Metal3", "Metal4", sum(VBE_BUS) / 2, high, columns=2, rows=2)
    return cell
