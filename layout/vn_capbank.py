import math

import gdstk

import kit
from kit import rect, snap
from rows import Device, Row, Tap, build

NAME = "vn_capbank"

# UNIT GRID
UNIT = 5.77            # cap_cmim side, about 51 fF
PITCH_X = 12.0         # two TopMetal2 tracks over a column, a grounded TopMetal2 track between columns
PITCH_Y = 9.96         # a grounded TopMetal1 strip between rows, 1.64 um from either top plate
ROWS = 12
HALF = 16              # active columns on each side of the centre column
TRACK = 2.0            # the P track runs 2 um left of the column's axis, the N track 2 um right
STRIP_X = 2.0          # TopMetal1 grid between columns, wide enough for a TopVia2
STRIP_Y = 1.64         # TopMetal1 grid between rows
BUMP = 2.95            # top plate widened to enclose a TopVia2 under either track
SLOT_PITCH = 0.75      # Metal4 bottom-plate tracks under each column, only those in use
SLOT_WIDTH = 0.4
RING = 0.6             # Metal5 bottom plate beyond the MIM (MIM.c)
MESH_SPACE = kit.RULES["Mn_e"]   # wide Metal5 to wide Metal5
RING_SPACE = 0.8       # mesh to a bottom plate: keeps the plates' load to ground down

# UNIT TYPES
# top net, bottom net and bottom-plate track slot of each type on the P side
TYPES = {
    "F": ("X", "OUT", 2),
    "I1": ("XT", "BI1", 0),
    "I2": ("XT", "BI2", 1),
    "B": ("XT", "BB", 2),
    "D": ("XD", "BD", 2),
}
for bit in range(6):
    TYPES[f"T{bit}"] = (f"T{bit}", "BB", 2)

# COLUMNS
# Right half from the centre outward; the left half is its mirror image with P and N
# exchanged. Each entry is a column's unit types by row pair, from the middle pair (rows 5
# and 6) outward; a pair holds the P unit on one row and the N unit on the other, so P and N
# of every type share one centroid. Missing pairs are dummies.
COLUMNS = [
    ["T0p"],                              # T0 has one unit a side: P here, N in the mirror
    ["F"] * 6,
    ["T5"] * 6,
    ["I1"] + ["B"] * 5,
    ["T1"],
    ["F"] * 6,
    ["T4"] * 4,
    ["D"] * 4,
    ["T5"] * 5,
    ["I2"] * 3 + ["B"] * 3,
    ["T2"] * 2,
    ["F"] * 6,
    ["T3"] * 4,
    ["T5"] * 5,
    ["B"] * 5,
    ["T4"] * 4,
]
# The centre column is its own mirror image: five C_F units a side on rows whose mean is
# 5.4 (P) and 5.6 (N)
CENTRE = {1: "FP", 4: "FP", 5: "FP", 8: "FP", 9: "FP", 2: "FN", 3: "FN", 6: "FN", 7: "FN", 10: "FN"}

PORTS = ["XP", "XN", "OUTP", "OUTN", "XTP", "XTN", "XDP", "XDN", "BI1P", "BI1N", "BI2P", "BI2N",
         "BDP", "BDN", "BBP", "BBN", "CODE0", "CODE1", "CODE2", "CODE3", "CODE4", "CODE5",
         "VREFP", "VDDD", "VSS"]

# SWITCHES
# widths as in spice/vn_capbank.spice
SWITCH_W = [0.3, 0.3, 0.6, 1.2, 2.4, 4.8]
KEEPER_W, KEEPER_L = 0.6, 0.13


def column_x(index):
    return snap(index * PITCH_X)


def row_y(row):
    return snap(row * PITCH_Y)


def sites():
    """Every site of the array: {(column, row): (type, side) or None for a dummy}."""
    table = {}
    for column in range(-HALF - 1, HALF + 2):
        for row in range(-1, ROWS + 1):
            table[(column, row)] = None
    for row, unit in CENTRE.items():
        table[(0, row)] = (unit[:-1], unit[-1])
    for offset, pairs in enumerate(COLUMNS, start=1):
        for index, kind in enumerate(pairs):
            low, high = ROWS // 2 - 1 - index, ROWS // 2 + index
            if kind.endswith("p"):
                table[(offset, high)] = (kind[:-1], "P")
                table[(-offset, high)] = (kind[:-1], "N")
                continue
            # the P unit takes the upper row in even pairs, the lower in odd ones
            p_row, n_row = (high, low) if index % 2 == 0 else (low, high)
            table[(offset, p_row)] = (kind, "P")
            table[(offset, n_row)] = (kind, "N")
            table[(-offset, p_row)] = (kind, "N")
            table[(-offset, n_row)] = (kind, "P")
    return table


def column_kind(column):
    """The top nets that a column's two tracks carry, without the side: "X", "XT", "T5", ..."""
    if column == 0:
        return "X"
    if abs(column) > HALF:
        return None
    kind = COLUMNS[abs(column) - 1][0].rstrip("p")
    return TYPES[kind][0]


def slot_x(column, slot, side):
    """x of a bottom-plate track: P slots count from the left, N slots from the right."""
    index = slot if side == "P" else 7 - slot
    return snap(column_x(column) + (index - 3.5) * SLOT_PITCH)


def column_slots(column):
    """{slot index 0..7: net} of the bottom-plate tracks that a column's units use."""
    nets = {}
    for (c, row), unit in sites().items():
        if c == column and unit:
            kind, side = unit
            slot = TYPES[kind][2]
            nets[slot if side == "P" else 7 - slot] = TYPES[kind][1] + side
    return nets


# ARRAY

def draw_array(cell):
    """Units, their top-plate TopVia2 and bottom-plate vias, and the grounded TopMetal1 grid.
    Returns the array's outline and the Metal5 ring boxes."""
    table = sites()
    rings = []
    for (column, row), unit in table.items():
        xc, yc = column_x(column), row_y(row)
        plates = kit.cap_cmim(cell, xc - UNIT / 2, yc - UNIT / 2, UNIT, UNIT)
        rings.append(plates["bottom"])
        # every top plate is widened on both sides, used or not, so all look alike
        for sign in (-1, 1):
            rect(cell, "TopMetal1", xc + sign * (TRACK - 0.95), yc - 0.95, xc + sign * BUMP, yc + 0.95)
        if unit is None:
            # a dummy: top plate to the grid strip above it, bottom plate through short
            # Metal4 stubs to the mesh between the rows
            rect(cell, "TopMetal1", xc - STRIP_Y / 2, yc + 2.0, xc + STRIP_Y / 2,
                 yc + PITCH_Y / 2)
            x = slot_x(column, 3, "P")
            for sign in (-1, 1):
                y = yc + sign * (UNIT / 2 + RING / 2)
                kit.via(cell, x, y, "Metal4", "Metal5", alone=False)
                rect(cell, "Metal4", x - SLOT_WIDTH / 2, y, x + SLOT_WIDTH / 2, yc + sign * PITCH_Y / 2)
                kit.via(cell, x, yc + sign * PITCH_Y / 2, "Metal4", "Metal5", alone=False)
            continue
        kind, side = unit
        kit.via(cell, xc + (-TRACK if side == "P" else TRACK), yc, "TopMetal1", "TopMetal2", alone=False)
        slot = TYPES[kind][2]
        x = slot_x(column, slot, side)
        assert column_slots(column)[slot if side == "P" else 7 - slot] == TYPES[kind][1] + side
        for y in (yc - UNIT / 2 - RING / 2, yc + UNIT / 2 + RING / 2):
            kit.via(cell, x, y, "Metal4", "Metal5", alone=False)

    left = column_x(-HALF - 1) - PITCH_X / 2
    right = column_x(HALF + 1) + PITCH_X / 2
    bottom = row_y(-1) - PITCH_Y / 2
    top = row_y(ROWS) + PITCH_Y / 2

    # GROUNDED GRID
    # TopMetal1 strips between columns and rows, TopMetal2 over the column strips, the
    # Metal5 mesh around the bottom plates, joined at every crossing
    for index in range(-HALF - 1, HALF + 3):
        x = column_x(index) - PITCH_X / 2
        rect(cell, "TopMetal1", x - STRIP_X / 2, bottom - STRIP_Y / 2, x + STRIP_X / 2, top + STRIP_Y / 2)
    for row in range(-1, ROWS + 2):
        y = row_y(row) - PITCH_Y / 2
        rect(cell, "TopMetal1", left - STRIP_X / 2, y - STRIP_Y / 2, right + STRIP_X / 2, y + STRIP_Y / 2)
        for index in range(-HALF - 1, HALF + 3):
            x = column_x(index) - PITCH_X / 2
            kit.via(cell, x, y, "Metal5", "TopMetal1", alone=False)
            kit.via(cell, x, y, "TopMetal1", "TopMetal2", alone=False)
    return (left, bottom, right, top), rings


def mesh(cell, boxes, rings, holes=(), openings=()):
    """Grounded Metal5 over boxes, kept RING_SPACE from every ring and MESH_SPACE from every
    hole; openings are bare holes that keep the plane under the kit's width for slits (Slt.c)."""
    cut = [gdstk.rectangle((r[0] - RING_SPACE, r[1] - RING_SPACE), (r[2] + RING_SPACE, r[3] + RING_SPACE))
           for r in rings]
    cut += [gdstk.rectangle((r[0] - MESH_SPACE, r[1] - MESH_SPACE), (r[2] + MESH_SPACE, r[3] + MESH_SPACE))
            for r in holes]
    cut += [gdstk.rectangle(box[:2], box[2:]) for box in openings]
    plane = gdstk.boolean([gdstk.rectangle(box[:2], box[2:]) for box in boxes], [], "or")
    layer, datatype = kit.LAYERS["Metal5.drawing"]
    for polygon in gdstk.boolean(plane, cut, "not", layer=layer, datatype=datatype):
        cell.add(polygon)


def stack(cell, x, y, bottom, top):
    """A via stack whose pads cover one another, with the pads' boxes by metal."""
    return kit.via(cell, x, y, bottom, top, alone=True)


# CODE SWITCH ROW
# One row of a switch stack, drawn for the P side left of the array with the T joiner
# arriving from the right at y = 0; the N stack is its mirror image. x = 0 is the keeper's
# T contact, where the joiner ends.
ROW_XT = -2.5          # the XT connection, below the switch
ROW_CODEB = -3.2       # the switch's gate line
ROW_CODE = -3.9        # the keeper's gate line
SWITCH_TOP = -0.8      # top of the switch's Activ
KEEPER_BOTTOM = -1.2


def switch_row(cell, w, drops, vref_x, vdd_x, xt_x):
    """Code switch (gate along x, its drain row above its source row, a gate-tied Metal1
    strip between them), keeper and well tap of one bit.

    drops: x of the CODEB and CODE drop lines. Returns the Metal5 pads of the XT stack,
    which need holes in the grounded plane.
    """
    # SWITCH, drawn upright and turned a quarter: T contacts on top, XT below, gate pad left
    upright = gdstk.Cell("switch")
    kit.mosfet(upright, "pmos", 0, 0, w, 0.13, ["T", "CODEB", "XT"], gap=0.2, shield=True)
    left = -0.6 - w
    for polygon in upright.polygons:
        cell.add(polygon.copy().rotate(-math.pi / 2).translate(left, SWITCH_TOP))
    device = kit.mosfet_width(0.13, 1, gap=0.2)
    t_row = SWITCH_TOP - kit.CONT_IN_ACTIV - kit.CONT / 2
    xt_row = SWITCH_TOP - device + kit.CONT_IN_ACTIV + kit.CONT / 2
    half = kit.CONT / 2
    # T: row extended right to the keeper's T contact, which rises to the joiner
    rect(cell, "Metal1", left, t_row - half, half, t_row + half)
    rect(cell, "Metal1", -half, KEEPER_BOTTOM, half, 0)
    stack(cell, 0, 0, "Metal1", "Metal3")
    # XT: down from the middle of the source row, then up through the plane to TopMetal2
    x = snap(left + w / 2)
    rect(cell, "Metal1", x - half, ROW_XT, x + half, xt_row)
    pads = stack(cell, x, ROW_XT, "Metal1", "TopMetal2")
    rect(cell, "TopMetal2", xt_x - 1.0, ROW_XT - 1.0, x + 1.0, ROW_XT + 1.0)
    # gate: down from its pad to the CODEB line, which runs out to its drop line
    gate_y = SWITCH_TOP - kit.CONT_IN_ACTIV - kit.CONT - 0.2 - 0.13 / 2
    gate_x = snap(left - (kit.GATE_CONT_DROP - kit.CONT_IN_POLY) - kit.CONT_IN_POLY - kit.CONT / 2)
    rect(cell, "Metal1", gate_x - half, ROW_CODEB, gate_x + half, gate_y)
    stack(cell, gate_x, ROW_CODEB, "Metal1", "Metal2")
    rect(cell, "Metal2", drops[0] - 0.2, ROW_CODEB - 0.2, gate_x, ROW_CODEB + 0.2)
    stack(cell, drops[0], ROW_CODEB, "Metal2", "Metal4")

    # KEEPER: T contact at x = 0, VREFP contact on the VREFP line
    terminals, _ = kit.mosfet(cell, "pmos", -kit.CONT_IN_ACTIV - half, KEEPER_BOTTOM, KEEPER_W,
                              KEEPER_L, ["T", "CODE", "VREFP"])
    gate = next(t for t in terminals if t.net == "CODE")
    vref = next(t for t in terminals if t.net == "VREFP")
    assert vref.x <= vref_x + 0.01, (vref.x, vref_x)
    rect(cell, "Metal1", vref.box[0], vref.box[1], vref_x + half, vref.box[1] + kit.CONT)
    rect(cell, "Metal1", gate.x - half, ROW_CODE, gate.x + half, gate.box[1])
    stack(cell, gate.x, ROW_CODE, "Metal1", "Metal2")
    rect(cell, "Metal2", drops[1] - 0.2, ROW_CODE - 0.2, gate.x, ROW_CODE + 0.2)
    stack(cell, drops[1], ROW_CODE, "Metal2", "Metal4")
    stack(cell, vref_x, vref.box[1] + half, "Metal1", "Metal4")

    # WELL TAP on the VDDD line
    kit.tap(cell, "ntap", vdd_x - 0.15, KEEPER_BOTTOM - 0.1, 0.8, "VDDD")
    stack(cell, vdd_x, KEEPER_BOTTOM + 0.3, "Metal1", "Metal4")
    return pads["Metal5"]


def keeper_length():
    """The span from the keeper's T contact to the VREFP line, kept at the first keeper's
    (0.15/10 um), which sets the plane's slits around the stacks; the short keeper reaches
    the line by a Metal1 strap."""
    return kit.mosfet_width(10.0, 1, gap=kit.RULES["Gat_d"] + kit.CONT_IN_ACTIV)


# INVERTERS
# One static inverter a bit serves both sides
INVERTERS = [
    Row(left=[Tap("ptap", "VSS", w=0.7)],
        centre=[Device("nmos", 0.3, 0.13, [f"CODEB{a}", f"CODE{a}", "VSS", f"CODE{b}", f"CODEB{b}"])
                for a, b in ((0, 1), (2, 3), (4, 5))]),
    Row(left=[Tap("ntap", "VDDD")],
        centre=[Device("pmos", 0.6, 0.13, [f"CODEB{a}", f"CODE{a}", "VDDD", f"CODE{b}", f"CODEB{b}"])
                for a, b in ((0, 1), (2, 3), (4, 5))],
        nwell=True),
]
CODE_NETS = [f"CODE{b}" for b in range(6)] + [f"CODEB{b}" for b in range(6)]


def draw():
    cell = gdstk.Cell(NAME)
    outline, rings = draw_array(cell)
    left, bottom, right, top = outline
    holes = []
    grid_pad = 0.95          # half of a TopVia2 pad on the grid

    tracks = {}   # (column, side) -> x of its TopMetal2 track
    for column in range(-HALF, HALF + 1):
        for side, sign in (("P", -1), ("N", 1)):
            tracks[(column, side)] = snap(column_x(column) + sign * TRACK)

    # TOP REGION LEVELS: one Metal3 joiner a bit and side under grounded Metal5
    levels = [f"T{bit}{side}" for bit in range(5, -1, -1) for side in "PN"]
    level_pitch = 3.5
    level_y = {net: snap(top + 4.5 + index * level_pitch) for index, net in enumerate(levels)}
    top_level = max(level_y.values())

    # SWITCH STACK PLACES, left of the array for P (mirrored right for N)
    vdd_x = snap(left - 2.5)
    vref_x = snap(left - 3.5)
    keeper_t = snap(vref_x - (keeper_length() - 2 * kit.CONT_IN_ACTIV - kit.CONT))
    xt_x = snap(keeper_t - 0.6 - max(SWITCH_W) - 3.0)
    drop_x = {}
    for index, net in enumerate([f"CODEB{b}" for b in range(6)] + [f"CODE{b}" for b in range(6)]):
        drop_x[net] = snap(xt_x - 2.0 - index * 0.8)
    outer = min(drop_x.values()) - 1.0

    # TOPMETAL2 GRID over the channels, through the array and the top region
    for index in range(-HALF - 1, HALF + 3):
        x = column_x(index) - PITCH_X / 2
        rect(cell, "TopMetal2", x - 1.0, bottom - grid_pad, x + 1.0, top_level + 1.0)

    # BOTTOM REGION
    # The bottom plates' Metal3 buses lie in a band under the grounded Metal5, the top
    # plates' TopMetal1 buses in the band below it over the Metal5, then the pins
    low_buses = ["OUTP", "OUTN", "BBP", "BBN", "BI1P", "BI1N", "BI2P", "BI2N", "BDP", "BDN"]
    bus_y = {}
    y = bottom - 2.0
    for net in low_buses:
        bus_y[net] = snap(y)
        y -= 1.2
    band = snap(y - 1.0)          # between the two bands
    top_buses = ["XP", "XN", "XTP", "XTN", "XDP", "XDN"]
    y = band - 2.0
    for net in top_buses:
        bus_y[net] = snap(y)
        y -= 2.0 + kit.SPACE["TopMetal1"]
    edge = snap(min(bus_y.values()) - 3.0)

    pin_channel = {"X": 0, "OUT": 0, "XT": 1, "BB": 1, "XD": 2, "BD": 2, "BI1": 3, "BI2": 4}

    def channel_x(net):
        x = column_x(pin_channel[net[:-1]]) + PITCH_X / 2
        return snap(-x if net[-1] == "P" else x)

    # column tracks: top nets of the accurate nodes down to their bus, bits up to their
    # joiner; each covers the ring unit at its other end
    for (column, side), x in tracks.items():
        net = column_kind(column) + side
        low = bus_y[net] - 1.0 if net in bus_y else bottom
        high = level_y[net] + 1.0 if net in level_y else top
        rect(cell, "TopMetal2", x - 1.0, low, x + 1.0, high)
        if net in bus_y:
            kit.via(cell, x, bus_y[net], "TopMetal1", "TopMetal2", alone=False)
        else:
            pads = stack(cell, x, level_y[net], "Metal3", "TopMetal2")
            holes.append(pads["Metal5"])
    for net in top_buses:
        xs = [x for (column, side), x in tracks.items() if column_kind(column) + side == net]
        xs.append(channel_x(net))
        if net.startswith("XT"):
            xs.append(xt_x if net[-1] == "P" else -xt_x)
        rect(cell, "TopMetal1", min(xs) - 1.0, bus_y[net] - 1.0, max(xs) + 1.0, bus_y[net] + 1.0)
        x = channel_x(net)
        kit.via(cell, x, bus_y[net], "TopMetal1", "TopMetal2", alone=False)
        rect(cell, "TopMetal2", x - 1.0, edge, x + 1.0, bus_y[net] + 1.0)
        kit.pin(cell, net, "TopMetal2", (x - 1.0, edge, x + 1.0, edge + 2.0))

    # bottom-plate tracks down to their bus, each from its highest unit, so that no track
    # runs on under dummies where it would couple to the column's tracks for no unit
    table = sites()
    for column in range(-HALF - 1, HALF + 2):
        for index, net in column_slots(column).items():
            x = snap(column_x(column) + (index - 3.5) * SLOT_PITCH)
            rows = [row for (c, row), unit in table.items()
                    if c == column and unit and TYPES[unit[0]][1] + unit[1] == net]
            high = row_y(max(rows)) + UNIT / 2 + RING / 2 + 0.3
            rect(cell, "Metal4", x - SLOT_WIDTH / 2, bus_y[net] - 0.3, x + SLOT_WIDTH / 2, high)
            kit.via(cell, x, bus_y[net], "Metal3", "Metal4", alone=False)
    for net in low_buses:
        xs = [snap(column_x(c) + (i - 3.5) * SLOT_PITCH) for c in range(-HALF, HALF + 1)
              for i, n in column_slots(c).items() if n == net]
        xs.append(channel_x(net))
        rect(cell, "Metal3", min(xs) - 0.3, bus_y[net] - 0.3, max(xs) + 0.3, bus_y[net] + 0.3)
        x = channel_x(net)
        kit.via(cell, x, bus_y[net], "Metal3", "Metal4", alone=False)
        rect(cell, "Metal4", x - 0.3, edge, x + 0.3, bus_y[net] + 0.3)
        kit.pin(cell, net, "Metal4", (x - 0.3, edge, x + 0.3, edge + 1.0))

    # XT LINES up the sides of the array to the switch stacks, on TopMetal2
    for net, x in (("XTP", xt_x), ("XTN", -xt_x)):
        kit.via(cell, x, bus_y[net], "TopMetal1", "TopMetal2", alone=False)
        rect(cell, "TopMetal2", x - 1.0, bus_y[net] - 1.0, x + 1.0, level_y["T0" + net[-1]] + ROW_XT + 1.0)

    # JOINERS AND SWITCH STACKS
    for net, y in level_y.items():
        xs = [x for (column, side), x in tracks.items() if column_kind(column) + side == net]
        if net.endswith("P"):
            rect(cell, "Metal3", keeper_t, y - 0.3, max(xs) + 0.3, y + 0.3)
        else:
            rect(cell, "Metal3", min(xs) - 0.3, y - 0.3, -keeper_t, y + 0.3)
    for bit in range(6):
        for sign, side in ((-1, "P"), (1, "N")):
            part = gdstk.Cell("row")
            drops = (drop_x[f"CODEB{bit}"] - keeper_t, drop_x[f"CODE{bit}"] - keeper_t)
            pads = switch_row(part, SWITCH_W[bit], drops, vref_x - keeper_t, vdd_x - keeper_t,
                              xt_x - keeper_t)
            y = level_y[f"T{bit}{side}"]
            for polygon in part.polygons:
                moved = polygon.copy().translate(keeper_t, y)
                if sign > 0:
                    moved.mirror((0, 0), (0, 1))
                cell.add(moved)
            x0, y0, x1, y1 = pads
            box = (keeper_t + x0, y + y0, keeper_t + x1, y + y1)
            holes.append(box if sign < 0 else (-box[2], box[1], -box[0], box[3]))
    # well over each stack
    for sign in (-1, 1):
        x0 = keeper_t - 0.6 - max(SWITCH_W) - 1.0
        x1 = vdd_x + 0.6
        y0 = level_y["T5P"] + KEEPER_BOTTOM - 1.0
        y1 = top_level + 0.6
        rect(cell, "NWell", sign * x0, y0, sign * x1, y1)

    # GROUNDED METAL3 between the joiner levels
    for index in range(len(levels) + 1):
        y = snap(top + 4.5 + (index - 0.5) * level_pitch)
        rect(cell, "Metal3", xt_x + 1.5, y - 0.2, -xt_x - 1.5, y + 0.2)
        for column in range(-HALF - 1, HALF + 3):
            stack(cell, column_x(column) - PITCH_X / 2, y, "Metal3", "Metal5")

    # STATIC LINES across the top: code, its complement, VREFP and VDDD on Metal2, with
    # Metal4 drops into each stack
    statics = [f"CODEB{b}" for b in range(6)] + [f"CODE{b}" for b in range(6)] + ["VREFP", "VDDD"]
    static_y = {net: snap(top_level + 3.0 + index * 0.8) for index, net in enumerate(statics)}
    for net, y in static_y.items():
        rect(cell, "Metal2", outer, y - 0.2, -outer, y + 0.2)
    for sign, side in ((1, "P"), (-1, "N")):
        for bit in range(6):
            y = level_y[f"T{bit}{side}"]
            for net, row in ((f"CODEB{bit}", ROW_CODEB), (f"CODE{bit}", ROW_CODE)):
                x = sign * drop_x[net]
                rect(cell, "Metal4", x - 0.2, y + row - 0.2, x + 0.2, static_y[net])
                stack(cell, x, static_y[net], "Metal2", "Metal4")
        low = level_y["T5" + side] + KEEPER_BOTTOM - 0.5
        for net, x in (("VREFP", vref_x), ("VDDD", vdd_x)):
            rect(cell, "Metal4", sign * x - 0.3, low, sign * x + 0.3, static_y[net] + 0.2)
            stack(cell, sign * x, static_y[net], "Metal2", "Metal4")
    kit.pin(cell, "VREFP", "Metal2", (outer, static_y["VREFP"] - 0.2, outer + 1.0, static_y["VREFP"] + 0.2))
    kit.pin(cell, "VDDD", "Metal2", (outer, static_y["VDDD"] - 0.2, outer + 1.0, static_y["VDDD"] + 0.2))

    # INVERTERS above the static lines, their spines down to the lines and up to the pins
    spines = {}
    block = build("codeinv", INVERTERS, {}, CODE_NETS + ["VDDD", "VSS"], labels=False, spines=spines)
    (bx0, by0), (bx1, by1) = block.bounding_box()
    lift = snap(max(static_y.values()) + 1.5 - by0)
    for polygon in block.polygons:
        cell.add(polygon.copy().translate(0, lift))
    ceiling = snap(by1 + lift + 2.0)
    for net, boxes in spines.items():
        x0, y0, x1, y1 = boxes[0]
        y0, y1 = y0 + lift, y1 + lift
        x = (x0 + x1) / 2
        if net in static_y:
            rect(cell, "Metal3", x0, static_y[net] - 0.2, x1, y0 + 0.3)
            stack(cell, x, static_y[net], "Metal2", "Metal3")
        if net.startswith("CODE") and not net.startswith("CODEB"):
            rect(cell, "Metal3", x0, y1 - 0.3, x1, ceiling)
            kit.pin(cell, net, "Metal3", (x0, ceiling - 1.0, x1, ceiling))
        if net == "VSS":
            # down to the grounded Metal3 under the top of the plane, onto one of its vias
            ground = snap(top + 4.5 + (len(levels) - 0.5) * level_pitch)
            via_x = column_x(0) - PITCH_X / 2
            pad = kit.pad_size("Metal3", "Metal4") / 2
            rect(cell, "Metal3", x0, ground + 1.0, x1, y0 + 0.3)
            rect(cell, "Metal3", min(x0, via_x - pad), ground + 1.0, max(x1, via_x + pad), ground + 1.4)
            rect(cell, "Metal3", via_x - pad, ground, via_x + pad, ground + 1.4)

    # GROUNDED METAL5: mesh of the array, plane over the bottom bands and the top region
    plane_top = top_level + 2.0
    boxes = [(left - STRIP_X / 2, bottom, right + STRIP_X / 2, top),
             (xt_x - 1.5, edge, -xt_x + 1.5, bottom),
             (outer, top, -outer, plane_top)]
    openings = []
    middles = [snap(top + 4.5 + (index - 0.5) * level_pitch) for index in range(len(levels) + 1)]
    for column in range(-HALF - 1, HALF + 2):
        x = column_x(column)
        openings.append((x - 0.5, band - 0.5, x + 0.5, band + 0.5))
        openings += [(x - 0.5, y - 0.5, x + 0.5, y + 0.5) for y in middles]
    for x in ((outer + xt_x) / 2, left - 6.0, -(outer + xt_x) / 2, -(left - 6.0)):
        openings += [(x - 0.5, y - 0.5, x + 0.5, y + 0.5) for y in middles]
    mesh(cell, boxes, rings, holes, openings)
    kit.pin(cell, "VSS", "Metal5", (left, edge, left + 4.0, edge + 2.0))
    labelled = {label.text for label in cell.labels}
    assert labelled == set(PORTS), labelled ^ set(PORTS)
    return cell
