"""vn_ota drawn: folded-cascode OTA with gain boost, bias and SC CMFB (spice/vn_ota.spice).

Rows from the bottom: the tail with the CMFB sinks; the input pair in two crossed rows; the
folding PMOS with the PMOS of the NMOS-cascode boost and the bias PMOS; the NMOS cascodes with
their boost loads and the bias NMOS; the resistors; the NMOS of the PMOS-cascode boost with the
level-shift sink; the PMOS cascodes with their boost loads and the level-shift bypass; then the
CMFB alone: the transmission gates' PMOS, the switches' NMOS, the refresh capacitors and the
sense capacitors. Each row is mirrored about the cell's axis: the OUTP side (FOLDP, SNKP, GPP,
GNP, ...) on the left, the OUTN side on the right. Devices with no partner (bias, tail, phase
inverters) stand in the middle of their row.

Each boost amplifier has its input pair in the row just below its cascode's and its mirror load
in the cascode's own row, so that its output (GNP, GPP) and its mirror node (AN1, AP1) span one
row. The level-shift node SHP spans one row too, the row of the boost pair and the sink XS1:
the resistor's head at the top of the row below it, the bypass's plate in the row above. The refresh nets
(T1P, B1P, T2P, B2P) and the phases stay in the CMFB's rows at the top; of the CMFB's nets only
CMFB, the sinks' gate, and the reference VBREF run down through the core. The level-shift,
boost and fold nets keep a free place beside their wires (apart in rows.build), and spines
whose channels do not meet share a place (share).
"""

from rows import Capacitor, Device, Resistor, Row, Tap, build

PORTS = ["VDDA", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "PHA", "PHC", "RST"]

# Inputs at the bottom edge, outputs and the CMFB's pins at the top edge
EDGES = {"INP": "bottom", "INN": "bottom", "IBIAS": "bottom",
         "OUTP": "top", "OUTN": "top", "VCM": "top", "PHA": "top", "PHC": "top", "RST": "top"}

PARTNER = {}
for a, b in (("INP", "INN"), ("FOLDP", "FOLDN"), ("OUTP", "OUTN"), ("GPP", "GPN"),
             ("GNP", "GNN"), ("SNKP", "SNKN"), ("AN1", "AN2"), ("SRCN1", "SRCN2"),
             ("SHP", "SHN"), ("AP1", "AP2"), ("SRCP1", "SRCP2"), ("T1P", "T1N"),
             ("B1P", "B1N"), ("T2P", "T2N"), ("B2P", "B2N")):
    PARTNER[a], PARTNER[b] = b, a


def fingers(drain, gate, source, count):
    """Nets of a multi-finger device whose outer diffusions are source for an even count."""
    nets = [source]
    for index in range(count):
        nets += [gate, drain if index % 2 == 0 else source]
    return nets


def pair_row(left_drain, left_gate, right_drain, right_gate):
    """One row of the input pair: five fingers of one device, then five of the other, on one
    diffusion that shares TAIL in the middle."""
    left = [left_drain]
    for index in range(5):
        left += [left_gate, "TAIL" if index % 2 == 0 else left_drain]
    right = []
    for index in range(5):
        right += [right_gate, right_drain if index % 2 == 0 else "TAIL"]
    return left + right


ROWS = [
    # TAIL AND CMFB SINKS
    # XM0, eight fingers; XM9 and XM10 mirrored beside it
    Row(left=[Tap("ptap", "VSS"), Device("nmos", 7.5, 0.7, fingers("SNKP", "CMFB", "VSS", 2))],
        centre=Device("nmos", 9.625, 1.0, fingers("TAIL", "IBG", "VSS", 8))),

    # INPUT PAIR, FIRST ROW
    # Five fingers of XM2 (INN, FOLDP) left and five of XM1 right; the crossed row above puts
    # each device's centroid on the centre of the pair. Dummies at both ends
    Row(left=[Tap("ptap", "VSS"), Device("nmos", 9.8, 0.5, ["VSS", "VSS", "VSS"])],
        centre=Device("nmos", 9.8, 0.5, pair_row("FOLDP", "INN", "FOLDN", "INP"))),

    # INPUT PAIR, SECOND ROW, CROSSED
    Row(left=[Tap("ptap", "VSS"), Device("nmos", 9.8, 0.5, ["VSS", "VSS", "VSS"])],
        centre=Device("nmos", 9.8, 0.5, pair_row("FOLDN", "INP", "FOLDP", "INN"))),

    # FOLDING PMOS, PMOS OF THE NMOS-CASCODE BOOST, BIAS PMOS
    # From the outside: the boost tail XA5, its pair XA1-XA2 with GNP inward, under the loads
    # and the cascode of the row above, then XM3, twelve fingers; in the middle the bias PMOS
    # XP2, XP1-XP4, a well tap, XP5, XP6 and XP3
    Row(left=[Tap("ntap", "VDDA"),
              Device("pmos", 10.0, 0.5, ["VDDA", "PB", "SRCN1"]),
              Device("pmos", 5.2, 1.0, ["AN1", "VREFN", "SRCN1", "SNKP", "GNP"]),
              Device("pmos", 9.9, 0.5, fingers("FOLDP", "PB", "VDDA", 12))],
        centre=[Device("pmos", 9.1, 0.25, ["PB", "PBC", "R1"]),
                Device("pmos", 6.25, 0.5, ["R1", "PB", "VDDA", "PB", "NBC"]),
                Tap("ntap", "VDDA"),
                Device("pmos", 6.25, 0.5, ["VDDA", "PB", "R2"]),
                Device("pmos", 4.0, 0.25, ["R2", "PBC", "VBREF"]),
                Device("pmos", 9.1, 0.25, ["VREFP", "PBC", "PBC"])],
        nwell=True),

    # NMOS CASCODES, THEIR BOOST LOADS, BIAS NMOS
    # From the outside: the boost loads XA3-XA4, the cascode XM7; in the middle a substrate tap
    # (the row is too wide for its end taps alone, LU.b), XN4, the replica XN5-XN10, the IBIAS
    # diode XN0, XN1-XN2, XN3, the reference cascodes XN1C and XN2C
    Row(left=[Tap("ptap", "VSS"),
              Device("nmos", 4.0, 2.0, ["AN1", "AN1", "VSS", "AN1", "GNP"]),
              Device("nmos", 10.0, 0.25, fingers("OUTP", "GNP", "SNKP", 2))],
        centre=[Tap("ptap", "VSS"),
                Device("nmos", 7.3, 0.4, ["VREFN", "NBC", "NBC"]),
                Device("nmos", 3.0, 0.4, ["VBREF", "NBC", "N1"]),
                Device("nmos", 2.45, 3.0, ["N1", "VBREF", "VSS"]),
                Device("nmos", 2.58, 0.5, ["R2", "INP", "RT", "INN", "R2"]),
                Device("nmos", 3.04, 1.0, ["RT", "IBG", "VSS"]),
                Device("nmos", 0.69, 4.0, ["VSS", "IBG", "R2"]),
                Device("nmos", 4.2, 1.0, ["IBG", "IBG", "VSS"]),
                Device("nmos", 4.5, 1.0, ["PBD", "IBG", "VSS", "IBG", "PBCD"]),
                Device("nmos", 6.1, 2.0, ["VSS", "IBG", "VREFPS"]),
                Device("nmos", 10.0, 0.4, ["PB", "IBIAS", "PBD"]),
                Device("nmos", 10.0, 0.4, ["PBCD", "IBIAS", "PBC"])]),

    # RESISTORS
    # The level shift XR1 outside, its SHP head on top, under the boost pair; in the middle
    # the bias cascode level XRB (rhigh), the references XR4 (rppd), XR5 (rhigh, as XR1) and
    # the two rppd halves of XR6
    Row(left=[Resistor(1.0, 23.0, ["FOLDP", "SHP"])],
        centre=[Resistor(0.5, 12.0, ["IBG", "IBIAS"]),
                Resistor(0.5, 27.0, ["VREFP", "VDDA"], kind="rppd"),
                Resistor(1.0, 23.0, ["VREFPS", "VREFP"]),
                Resistor(0.5, 24.0, ["VREFN", "VREFNM"], kind="rppd"),
                Resistor(0.5, 24.0, ["VSS", "VREFNM"], kind="rppd")]),

    # NMOS OF THE PMOS-CASCODE BOOST, LEVEL-SHIFT SINK
    # From the outside: the boost tail XB5, its pair XB1-XB2 with GPP inward, the level-shift
    # sink XS1 with its SHP drain inward, near XR1's head and XC1's plate; a substrate tap in
    # the middle
    Row(left=[Tap("ptap", "VSS"),
              Device("nmos", 6.72, 1.0, ["VSS", "IBG", "SRCP1"]),
              Device("nmos", 3.2, 2.0, ["AP1", "VREFPS", "SRCP1", "SHP", "GPP"]),
              Device("nmos", 6.1, 2.0, ["VSS", "IBG", "SHP"])],
        centre=Tap("ptap", "VSS")),

    # PMOS CASCODES, THEIR BOOST LOADS, LEVEL-SHIFT BYPASS
    # From the outside: the boost loads XB3-XB4, the cascode XM5, the bypass XC1 (its SHP plate
    # leaves downward, to the row below); a well tap in the middle
    Row(left=[Tap("ntap", "VDDA"),
              Device("pmos", 6.6, 1.0, ["AP1", "AP1", "VDDA", "AP1", "GPP"]),
              Device("pmos", 9.0, 0.25, fingers("OUTP", "GPP", "FOLDP", 4)),
              Capacitor(5.77, 5.77, ["FOLDP", "SHP"])],
        centre=Tap("ntap", "VDDA"),
        nwell=True),

    # CMFB: TRANSMISSION GATES' PMOS
    # The PMOS of XG1, XG5, XG13, XG9 on one diffusion; the phase inverters' PMOS in the middle
    Row(left=[Tap("ntap", "VDDA"),
              Device("pmos", 2.0, 0.13, ["OUTP", "PHAB", "T1P", "PHCB", "VCM", "PHAB", "T2P", "PHCB", "OUTP"])],
        centre=Device("pmos", 1.0, 0.13, ["PHAB", "PHA", "VDDA", "PHC", "PHCB"]),
        nwell=True),

    # CMFB: SWITCHES' NMOS
    # From the outside: the bottom-plate switches XG3, XG7, XG15, XG11 on one diffusion, the
    # NMOS of the gates XG1, XG5, XG13, XG9 on another; in the middle the phase inverters' NMOS
    # and the common-mode hold XH1
    Row(left=[Tap("ptap", "VSS"),
              Device("nmos", 1.0, 0.13, ["CMFB", "PHA", "B1P", "PHC", "VBREF", "PHA", "B2P", "PHC", "CMFB"]),
              Device("nmos", 1.0, 0.13, ["OUTP", "PHA", "T1P", "PHC", "VCM", "PHA", "T2P", "PHC", "OUTP"])],
        centre=[Device("nmos", 0.5, 0.13, ["PHAB", "PHA", "VSS", "PHC", "PHCB"]),
                Device("nmos", 0.5, 0.13, ["CMFB", "RST", "VBREF"])]),

    # CMFB: REFRESH CAPACITORS
    # XCR1 outside, XCR3 inside; their bottom plates leave downward to the switches
    Row(left=[Capacitor(10.0, 10.0, ["T1P", "B1P"]),
              Capacitor(10.0, 10.0, ["T2P", "B2P"])]),

    # CMFB: SENSE CAPACITORS
    # XCS1 on a row of its own, so that no row is wider than the bias rows
    Row(left=[Capacitor(5.77, 5.77, ["OUTP", "CMFB"])]),
]

# Nets whose wires keep a free place on either side (their partners too): the level shift,
# the boost amplifiers' outputs and mirror nodes, and the fold node
APART = ("SHP", "GPP", "GNP", "AP1", "AN1", "FOLDP")


def draw():
    return build("vn_ota", ROWS, PARTNER, PORTS, EDGES, pack=True, apart=APART, share=True)
