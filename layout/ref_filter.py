"""Reference noise filter: rhigh chain, MOS capacitor rows under the MIM plates, hold-down and fast-charge switches."""

from layout.common import box, device, label, place, via

# capacitor rows
ROWS = 3
FINGERS = 20
GATE_L = 10.0
# 36.67 um fingers keep every point of a row within 20 um of the tie above or below (LU.b)
FINGER_W = 36.67
FINGER_PITCH = 10.38
ROW_WIDTH = 207.9
TAP_H = 0.78
TAP_TO_ROW = 0.8
ROW_TO_TAP = 0.98
ROW_PITCH = TAP_H + TAP_TO_ROW + FINGER_W + ROW_TO_TAP
ARRAY_H = ROWS * ROW_PITCH + TAP_H

# MIM plates, 2025 um2 each like a 45 um square, cut to tile the rows
PLATES = 11
PLATE_W = 18.0
PLATE_L = 112.5
PLATE_PITCH = 18.9
PLATE_X = 0.45
PLATE_Y = (ARRAY_H - PLATE_L) / 2

# rhigh chain
SEGMENTS = 10
SEGMENT_L = 203.0
SEGMENT_PITCH = 2.0
SEGMENT_X = (ROW_WIDTH - SEGMENT_L) / 2
TOP_SEGMENT_Y = -2.2

# side columns
VREFF_SPINE = (-3.6, -1.6)
VSS_SPINE = (208.6, 210.6)
SWITCH_X = -4.5
SWITCH_Y = 0.2
LEFT_EDGE = -13.5

# fast-charge switch below the VREFF spine, its driver further out at the tap end
CHARGE_X = -3.6
CHARGE_Y = -18.0
DRIVER_X = -8.0
DRIVER_N_Y = -18.0
DRIVER_P_Y = -14.0


def draw(layout):
    top = layout.create_cell("ref_filter")
    draw_capacitor_rows(top)
    draw_plates(top)
    draw_chain(top)
    draw_switch(top)
    draw_charge_switch(top)
    draw_driver(top)
    return top


def draw_capacitor_rows(top):
    layout = top.layout()
    tap = device(layout, "ptap1", w=f"{ROW_WIDTH}u", l=f"{TAP_H}u")
    mos = device(layout, "nmosHV", w=f"{FINGER_W * FINGERS:.2f}u", l=f"{GATE_L}u", ng=FINGERS)

    for row in range(ROWS + 1):
        tap_y = row * ROW_PITCH
        place(top, tap, 0, tap_y)
        # tie strap out to the VSS spine
        box(top, "Metal1", ROW_WIDTH - 0.4, tap_y + 0.09, VSS_SPINE[1], tap_y + 0.69)
    box(top, "Metal1", VSS_SPINE[0], 0.09, VSS_SPINE[1], ARRAY_H - 0.09)
    label(top, "Metal1", "vss", VSS_SPINE[0], 1.0, VSS_SPINE[1], 2.5)

    for row in range(ROWS):
        tap_y = row * ROW_PITCH
        y = tap_y + TAP_H + TAP_TO_ROW
        place(top, mos, 0, y)

        # source and drain strips down to the tie below
        for strip in range(FINGERS + 1):
            x = 0.07 + strip * FINGER_PITCH
            box(top, "Metal1", x, tap_y + 0.4, x + 0.16, y)

        # gate bar above the row, contacted over every finger
        gate_top = y + FINGER_W
        box(top, "GatPoly", 0.34, gate_top + 0.18, 0.34 + (FINGERS - 1) * FINGER_PITCH + GATE_L,
            gate_top + 0.58)
        for finger in range(FINGERS):
            x0 = 0.34 + finger * FINGER_PITCH
            for column in range(19):
                x = x0 + 0.25 + 0.5 * column
                box(top, "Cont", x, gate_top + 0.30, x + 0.16, gate_top + 0.46)
        box(top, "Metal1", VREFF_SPINE[0], gate_top + 0.25, ROW_WIDTH - 0.4, gate_top + 0.51)

        # gate bar onto the VREFF spine
        box(top, "Metal1", VREFF_SPINE[0], gate_top - 0.3, VREFF_SPINE[1], gate_top + 0.51)
        via(top, "Metal1", "Metal2", sum(VREFF_SPINE) / 2, gate_top + 0.1, columns=4, rows=2)


def draw_plates(top):
    layout = top.layout()
    plate = device(layout, "cmim", w=f"{PLATE_W}u", l=f"{PLATE_L}u")
    for index in range(PLATES):
        place(top, plate, PLATE_X + index * PLATE_PITCH, PLATE_Y)

    # The plates' TopMetal1 would leave gaps under the TopMetal1 space rule, so the gaps are
    # filled and the top plates become one sheet.
    for index in range(PLATES - 1):
        x = PLATE_X + index * PLATE_PITCH
        box(top, "TopMetal1", x + PLATE_W - 0.18, PLATE_Y + 0.18, x + PLATE_PITCH + 0.18,
            PLATE_Y + PLATE_L - 0.18)

    # top plates down to the VREFF spine
    spine_x = sum(VREFF_SPINE) / 2
    stack_y = PLATE_Y + PLATE_L / 2
    top_via(top, spine_x, stack_y)
    box(top, "TopMetal1", spine_x - 1.05, stack_y - 1.05, PLATE_X + 1.5, stack_y + 1.05)

    # bottom plates down to the VSS spine
    spine_x = sum(VSS_SPINE) / 2
    sheet_edge = PLATE_X + (PLATES - 1) * PLATE_PITCH + PLATE_W + 0.6
    for stack_y in (PLATE_Y + 10, PLATE_Y + PLATE_L / 2, PLATE_Y + PLATE_L - 10):
        via(top, "Metal1", "Metal5", spine_x, stack_y, columns=3, rows=3)
        box(top, "Metal5", sheet_edge - 1, stack_y - 0.6, VSS_SPINE[1], stack_y + 0.6)


def draw_chain(top):
    layout = top.layout()
    segment = device(layout, "rhigh", w="1u", l=f"{SEGMENT_L:g}u")
    heads = []
    for index in range(SEGMENTS):
        y = TOP_SEGMENT_Y - (SEGMENTS - 1 - index) * SEGMENT_PITCH
        # turned so that the body runs along x, from SEGMENT_X to SEGMENT_X + SEGMENT_L
        place(top, segment, SEGMENT_X + SEGMENT_L, y, angle=90)
        left = (SEGMENT_X - 0.41, y + 0.02, SEGMENT_X - 0.15, y + 0.98)
        right = (SEGMENT_X + SEGMENT_L + 0.15, y + 0.02, SEGMENT_X + SEGMENT_L + 0.41, y + 0.98)
        heads.append((left, right))

    # serpentine joints, at the right end after odd segments and the left end after even ones
    for index in range(SEGMENTS - 1):
        side = 1 if index % 2 == 0 else 0
        lower = heads[index][side]
        upper = heads[index + 1][side]
        box(top, "Metal1", lower[0], lower[1], lower[2], upper[3])

    # VTAP at the free end of the first segment
    head = heads[0][0]
    box(top, "Metal1", LEFT_EDGE, head[1] + 0.1, head[2], head[3] - 0.1)
    label(top, "Metal1", "vtap", LEFT_EDGE, head[1] + 0.1, LEFT_EDGE + 1.5, head[3] - 0.1)

    # VREFF at the free end of the last segment, onto the spine
    head = heads[-1][0]
    box(top, "Metal1", VREFF_SPINE[0], head[1] + 0.1, head[2], head[3] - 0.1)
    via(top, "Metal1", "Metal2", sum(VREFF_SPINE) / 2, (head[1] + head[3]) / 2, columns=4, rows=2)
    spine_top = ROWS * ROW_PITCH - ROW_TO_TAP + 0.6
    box(top, "Metal2", VREFF_SPINE[0], head[1], VREFF_SPINE[1], spine_top)
    label(top, "Metal2", "vreff", VREFF_SPINE[0], head[1], VREFF_SPINE[1], head[1] + 1.5)


def draw_switch(top):
    layout = top.layout()
    switch = device(layout, "nmosHV", w="1u", l="10u", ng=1)
    # turned so that the channel runs along y: active area x in (SWITCH_X - 1, SWITCH_X)
    place(top, switch, SWITCH_X, SWITCH_Y, angle=90)
    x0 = SWITCH_X - 1

    # source onto the bottom tie
    box(top, "Metal1", x0, SWITCH_Y + 0.07, 0.5, SWITCH_Y + 0.23)

    # drain onto the VREFF spine
    drain_y = SWITCH_Y + 10.45
    box(top, "Metal1", x0, drain_y, VREFF_SPINE[1], drain_y + 0.16)
    box(top, "Metal1", VREFF_SPINE[0], drain_y - 0.5, VREFF_SPINE[1], drain_y + 0.3)
    via(top, "Metal1", "Metal2", sum(VREFF_SPINE) / 2, drain_y - 0.1, columns=4, rows=2)

    # gate contact to the left, ONB out to the cell edge
    gate_y = SWITCH_Y + 5.34
    box(top, "GatPoly", x0 - 0.9, gate_y - 0.3, x0 - 0.1, gate_y + 0.3)
    box(top, "Cont", x0 - 0.7, gate_y - 0.08, x0 - 0.54, gate_y + 0.08)
    box(top, "Metal1", LEFT_EDGE, gate_y - 0.2, x0 - 0.49, gate_y + 0.2)
    label(top, "Metal1", "onb", LEFT_EDGE, gate_y - 0.2, LEFT_EDGE + 1.5, gate_y + 0.2)


def draw_charge_switch(top):
    layout = top.layout()
    switch = device(layout, "nmosHV", w="4u", l="0.5u", ng=2)
    place(top, switch, CHARGE_X, CHARGE_Y)
    x, y = CHARGE_X, CHARGE_Y

    # both sources down onto the VTAP wire
    for strip in (0.07, 1.83):
        box(top, "Metal1", x + strip, y - 0.3, x + strip + 0.16, y)
    box(top, "Metal1", x + 0.07, TOP_SEGMENT_Y - (SEGMENTS - 1) * SEGMENT_PITCH + 0.8, x + 1.99, y - 0.3)

    # shared drain up onto the VREFF spine, which runs down to meet it
    box(top, "Metal1", x + 0.95, y + 2, x + 1.11, y + 3.5)
    box(top, "Metal1", x + 0.6, y + 3.4, x + 1.4, y + 4.2)
    via(top, "Metal1", "Metal2", x + 1.0, y + 3.8, columns=2, rows=2)
    box(top, "Metal2", VREFF_SPINE[0], y + 3.3, VREFF_SPINE[1], TOP_SEGMENT_Y + 0.5)

    # gates joined above the device, contacted to the left
    box(top, "GatPoly", x - 0.9, y + 2.18, x + 1.72, y + 2.58)
    box(top, "Cont", x - 0.8, y + 2.30, x - 0.64, y + 2.46)
    box(top, "Metal1", DRIVER_X + 0.95, y + 2.25, x - 0.59, y + 2.51)


def draw_driver(top):
    """CMOS inverter from chargeb to the switch gate, with its own ties."""
    layout = top.layout()
    nmos = device(layout, "nmosHV", w="1u", l="0.5u", ng=1)
    pmos = device(layout, "pmosHV", w="1u", l="0.5u", ng=1)
    ptap = device(layout, "ptap1", w="1u", l="1u")
    ntap = device(layout, "ntap1", w="1u", l="1u")
    x = DRIVER_X
    place(top, nmos, x, DRIVER_N_Y)
    place(top, pmos, x, DRIVER_P_Y)
    place(top, ptap, x - 3.0, DRIVER_N_Y)
    place(top, ntap, x - 2.4, DRIVER_P_Y)

    # one well and one thick-oxide area for the pair
    box(top, "NWell", x - 2.64, DRIVER_P_Y - 0.62, x + 1.8, DRIVER_P_Y + 1.62)
    box(top, "ThickGateOx", x - 0.62, DRIVER_N_Y - 0.52, x + 1.8, DRIVER_P_Y + 1.62)

    # common gate, chargeb in from the cell edge
    box(top, "GatPoly", x + 0.34, DRIVER_N_Y + 1.18, x + 0.84, DRIVER_P_Y - 0.18)
    gate_y = (DRIVER_N_Y + DRIVER_P_Y) / 2 + 0.5
    box(top, "Cont", x + 0.51, gate_y - 0.08, x + 0.67, gate_y + 0.08)
    box(top, "Metal1", LEFT_EDGE, gate_y - 0.15, x + 0.73, gate_y + 0.15)
    label(top, "Metal1", "chargeb", LEFT_EDGE, gate_y - 0.15, LEFT_EDGE + 1.5, gate_y + 0.15)

    # output, both drains to the switch gate
    box(top, "Metal1", x + 0.95, DRIVER_N_Y, x + 1.11, DRIVER_P_Y + 1)

    # VSS from the tie to the hold-down source strap
    box(top, "Metal1", x - 2.92, DRIVER_N_Y, x + 0.23, DRIVER_N_Y + 1)
    via(top, "Metal1", "Metal2", x - 2.5, DRIVER_N_Y + 0.5, columns=2, rows=2)
    box(top, "Metal2", x - 2.8, DRIVER_N_Y + 0.2, x - 2.2, SWITCH_Y + 0.45)
    via(top, "Metal1", "Metal2", x - 2.5, SWITCH_Y + 0.15, columns=2, rows=2)
    box(top, "Metal1", x - 2.9, SWITCH_Y - 0.25, x - 2.1, SWITCH_Y + 0.55)
    box(top, "Metal1", x - 2.9, SWITCH_Y, SWITCH_X - 0.8, SWITCH_Y + 0.3)

    # VIN to the source and the well tie
    box(top, "Metal1", LEFT_EDGE, DRIVER_P_Y, x + 0.23, DRIVER_P_Y + 1)
    label(top, "Metal1", "vin", LEFT_EDGE, DRIVER_P_Y, LEFT_EDGE + 1.5, DRIVER_P_Y + 1)


def top_via(cell, x, y):
    """Metal2 to TopMetal1 stack centred on (x, y), with four TopVia1 cuts."""
    stack = device(cell.layout(), "via_stack", b_layer="Metal2", t_layer="TopMetal1",
                   vn_columns=3, vn_rows=3, vt1_columns=2, vt1_rows=2)
    return place(cell, stack, x, y)
