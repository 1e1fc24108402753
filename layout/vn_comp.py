"""vn_comp drawn: StrongARM comparator with its dither pair and SR latch (spice/vn_comp.spice).

Rows from the bottom: the tail; the main pair's first row with the dither pair beside it; the
main pair's second row; the cross-coupled NMOS with the output inverters and the SR latch's
NMOS; every PMOS. Each row is mirrored about the cell's axis, so INP's devices and wires are
the mirror image of INN's, and so on for every pair of nets.
"""

from rows import Device, Row, Tap, build

PORTS = ["VDDD", "VSS", "INP", "INN", "DP", "DN", "CK", "Q", "QB"]

PARTNER = {}
for a, b in (("XP", "XN"), ("ON", "OP"), ("INP", "INN"), ("DP", "DN"), ("ONB", "OPB"),
             ("Q", "QB"), ("PS1", "PR1")):
    PARTNER[a], PARTNER[b] = b, a

ROWS = [
    # TAIL
    # XM0, two fingers of 1.5 um
    Row(left=[Tap("ptap", "VSS")],
        centre=Device("nmos", 1.5, 0.13, ["VSS", "CK", "T", "CK", "VSS"])),

    # MAIN PAIR, FIRST ROW, AND DITHER PAIR
    # Main pair: two halves of XM1 and XM2 on each of two rows, crossed, so each device's
    # centroid is the cell's centre; XMD1 and XMD2 beside them in the same row
    Row(left=[Tap("ptap", "VSS"), Device("nmos", 0.7, 1.0, ["XP", "DP", "T"])],
        centre=Device("nmos", 1.5, 0.3, ["T", "INP", "XP", "INP", "T", "INN", "XN", "INN", "T"])),

    # MAIN PAIR, SECOND ROW
    Row(left=[Tap("ptap", "VSS")],
        centre=Device("nmos", 1.5, 0.3, ["T", "INN", "XN", "INN", "T", "INP", "XP", "INP", "T"])),

    # LATCH NMOS, OUTPUT INVERTERS, SR LATCH NMOS
    # From the outside: XNS1-XNS2, XNI1, XM3; mirrored: XM4, XNI2, XNR2-XNR1
    Row(left=[Tap("ptap", "VSS"),
              Device("nmos", 0.5, 0.13, ["VSS", "ONB", "QB", "Q", "VSS"]),
              Device("nmos", 0.3, 0.13, ["VSS", "ON", "ONB"]),
              Device("nmos", 1.5, 0.13, ["XP", "OP", "ON"])]),

    # EVERY PMOS
    # From the outside: XPS1-XPS2 (series, inner node uncontacted), XPI1, XMR3-XMR1;
    # centre XM5-XM6; mirrored: XMR2-XMR4, XPI2, XPR2-XPR1
    Row(left=[Tap("ntap", "VDDD"),
              Device("pmos", 1.0, 0.13, ["VDDD", "ONB", None, "Q", "QB"]),
              Device("pmos", 0.6, 0.13, ["VDDD", "ON", "ONB"]),
              Device("pmos", 0.5, 0.13, ["XP", "CK", "VDDD", "CK", "ON"])],
        centre=Device("pmos", 1.0, 0.13, ["ON", "OP", "VDDD", "ON", "OP"]),
        nwell=True),
]


def draw():
    return build("vn_comp", ROWS, PARTNER, PORTS)
