"""IHP SG13G2 layers, rules and drawing primitives for the vouch-notch leaves.

Layer numbers come from the kit's KLayout layer properties and rule values from the kit's DRC
rule table, so nothing here restates the kit. Every length is in micrometres and every
coordinate is snapped to the 5 nm grid. A primitive draws into a gdstk cell and returns its
terminals: Metal1 rectangles with the net they carry and the side a wire leaves them from.
"""

import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
LAYER_FILE = KIT / "tech/sg13g2.lyp"
RULE_FILE = KIT / "tech/drc/rule_decks/sg13g2_tech_default.json"


def _layers():
    text = LAYER_FILE.read_text()
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            table[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    return table


LAYERS = _layers()
RULES = json.loads(RULE_FILE.read_text())["drc_rules"]
GRID = RULES["grid"]

# METAL STACK, bottom to top, with the cut below each metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1",
        "TopMetal2": "TopVia2"}
WIDTH = {"Metal1": RULES["M1_a"], "Metal2": RULES["Mn_a"], "Metal3": RULES["Mn_a"],
         "Metal4": RULES["Mn_a"], "Metal5": RULES["Mn_a"], "TopMetal1": RULES["TM1_a"],
         "TopMetal2": RULES["TM2_a"]}
SPACE = {"Metal1": RULES["M1_b"], "Metal2": RULES["Mn_b"], "Metal3": RULES["Mn_b"],
         "Metal4": RULES["Mn_b"], "Metal5": RULES["Mn_b"], "TopMetal1": RULES["TM1_b"],
         "TopMetal2": RULES["TM2_b"]}
MIN_AREA = {"Metal1": RULES["M1_d"], "Metal2": RULES["Mn_d"], "Metal3": RULES["Mn_d"],
            "Metal4": RULES["Mn_d"], "Metal5": RULES["Mn_d"]}
CUT_SIZE = {"Via1": RULES["V1_a"], "Via2": RULES["Vn_a"], "Via3": RULES["Vn_a"],
            "Via4": RULES["Vn_a"], "TopVia1": RULES["TV1_a"], "TopVia2": RULES["TV2_a"]}
CUT_SPACE = {"Via1": RULES["V1_b"], "Via2": RULES["Vn_b"], "Via3": RULES["Vn_b"],
             "Via4": RULES["Vn_b"], "TopVia1": RULES["TV1_b"], "TopVia2": RULES["TV2_b"]}
# Enclosure of a cut by the metal below and above. The kit asks 0.05 um on two opposite
# sides at least (V1.c1, Vn.c1); we give it on all four, so a pad is square.
CUT_BELOW = {"Via1": RULES["V1_c1"], "Via2": RULES["Vn_c1"], "Via3": RULES["Vn_c1"],
             "Via4": RULES["Vn_c1"], "TopVia1": RULES["TV1_c"], "TopVia2": RULES["TV2_c"]}
CUT_ABOVE = {"Via1": RULES["Vn_c1"], "Via2": RULES["Vn_c1"], "Via3": RULES["Vn_c1"],
             "Via4": RULES["Vn_c1"], "TopVia1": RULES["TV1_d"], "TopVia2": RULES["TV2_d"]}

# FRONT END
CONT = RULES["Cnt_a"]              # contact side
CONT_SPACE = RULES["Cnt_b"]
CONT_IN_ACTIV = RULES["Cnt_c"]     # Activ around a contact
CONT_IN_POLY = RULES["Cnt_d"]      # GatPoly around a contact
CONT_TO_GATE = RULES["Cnt_f"]      # contact on Activ to GatPoly
POLY_CONT_TO_ACTIV = RULES["Cnt_e"]
M1_END = RULES["M1_c1"]            # Metal1 beyond a contact at a line end
GATE_END = RULES["Gat_c"]          # GatPoly beyond Activ
PSD_AROUND_PMOS = RULES["pSD_c"]
PSD_AROUND_PMOS_END = RULES["pSD_i"]
PSD_AROUND_TAP = RULES["pSD_c1"]
NWELL_AROUND_PMOS = RULES["NW_c"]
NWELL_AROUND_TAP = RULES["NW_e"]
# Gate contacts sit this far below Activ: the poly contact's Metal1 pad then clears the
# Metal1 of the source and drain contacts by 0.2 um, not just the Cnt.e distance
GATE_CONT_DROP = 0.23


def snap(value):
    """Nearest point of the kit's 5 nm grid."""
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer such as "Metal1.drawing" or "Metal2.pin"."""
    number, datatype = LAYERS[layer if "." in layer else layer + ".drawing"]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


@dataclass
class Terminal:
    """A Metal1 rectangle of one net; side says where its wire leaves: "up" or "down"."""
    net: str
    box: tuple
    side: str

    @property
    def x(self):
        return snap((self.box[0] + self.box[2]) / 2)


def contact_column(cell, x, y0, y1):
    """Contacts centred on x, as many as fit between y0 and y1 less the Activ enclosure."""
    span = y1 - y0 - 2 * CONT_IN_ACTIV
    count = max(1, int((span + CONT_SPACE) / (CONT + CONT_SPACE) + 1e-6))
    used = count * CONT + (count - 1) * CONT_SPACE
    start = snap(y0 + (y1 - y0 - used) / 2)
    for index in range(count):
        bottom = start + index * (CONT + CONT_SPACE)
        rect(cell, "Cont", x - CONT / 2, bottom, x + CONT / 2, bottom + CONT)
    return start, start + used


def mosfet(cell, kind, x, y, w, l, nets, gap=None, shield=False):
    """An sg13_lv MOSFET whose Activ starts at (x, y).

    kind: "nmos" or "pmos" (pSD drawn here; the NWell is the caller's, one per row).
    w: width of each finger; l: gate length.
    nets: diffusions and gates from left to right, [sd, gate, sd, gate, ..., sd], so
    neighbouring fingers share a diffusion. A diffusion named None gets no contact (the
    inner node of a series stack).
    gap: contact to gate (default Cnt.f). shield: a Metal1 strip on each gate, tied to it,
    which stands between the source and drain contacts (needs gap >= 0.2).
    A finger narrower than a contact gets Activ of a contact's height around each contact
    column (a dogbone), kept Gat.d from the gate's end cap.
    Source and drain terminals leave upward from their contact columns, gate terminals
    downward from a poly contact below each finger. Returns (terminals, box of Activ).
    """
    assert len(nets) % 2 == 1 and len(nets) >= 3, "nets alternate diffusion and gate"
    gap = CONT_TO_GATE if gap is None else gap
    head = max(w, snap(CONT + 2 * CONT_IN_ACTIV))      # Activ height where the contacts are
    narrow = head > w + GRID / 2
    if narrow:
        gap = max(gap, RULES["Gat_d"] + CONT_IN_ACTIV)
    terminals = []
    gate_pad = max(l, CONT + 2 * CONT_IN_POLY)
    cursor = x + CONT_IN_ACTIV      # left edge of the next contact column or gate
    for index, net in enumerate(nets):
        if index % 2 == 0:
            # DIFFUSION
            column = cursor + CONT / 2
            if narrow:
                rect(cell, "Activ", column - CONT / 2 - CONT_IN_ACTIV, y,
                     column + CONT / 2 + CONT_IN_ACTIV, y + head)
            if net is not None:
                low, high = contact_column(cell, column, y, y + head)
                box = rect(cell, "Metal1", column - CONT / 2, low - M1_END,
                           column + CONT / 2, high + M1_END)
                terminals.append(Terminal(net, box, "up"))
            right = cursor + CONT + CONT_IN_ACTIV
            cursor += CONT + gap
        else:
            # GATE
            centre = cursor + l / 2
            pad_top = y - GATE_CONT_DROP + CONT_IN_POLY
            rect(cell, "GatPoly", cursor, pad_top, cursor + l, y + w + GATE_END)
            pad_bottom = pad_top - CONT - 2 * CONT_IN_POLY
            rect(cell, "GatPoly", centre - gate_pad / 2, pad_bottom, centre + gate_pad / 2, pad_top)
            cont_bottom = pad_bottom + CONT_IN_POLY
            rect(cell, "Cont", centre - CONT / 2, cont_bottom, centre + CONT / 2, cont_bottom + CONT)
            box = rect(cell, "Metal1", centre - CONT / 2 - M1_END, cont_bottom - M1_END,
                       centre + CONT / 2 + M1_END, cont_bottom + CONT + M1_END)
            if shield:
                rect(cell, "Metal1", centre - CONT / 2, box[3] - M1_END, centre + CONT / 2, y + w)
            terminals.append(Terminal(net, box, "down"))
            cursor += l + gap
    activ = rect(cell, "Activ", x, y, right, y + w)
    if kind == "pmos":
        rect(cell, "pSD", x - PSD_AROUND_PMOS, y - PSD_AROUND_PMOS_END,
             right + PSD_AROUND_PMOS, y + head + PSD_AROUND_PMOS_END)
    return terminals, activ


def mosfet_width(l, fingers, gap=None):
    """Activ length of a MOSFET of this many fingers along the row."""
    gap = CONT_TO_GATE if gap is None else gap
    return snap(2 * CONT_IN_ACTIV + CONT + fingers * (l + 2 * gap + CONT))


def tap(cell, kind, x, y, h, net, w=None):
    """A substrate ("ptap", with pSD) or well ("ntap", inside the caller's NWell) tap.

    One column of contacts on Activ from (x, y), h tall and w wide (default: one contact).
    Returns its terminal, which leaves upward, and the box of its Activ.
    """
    w = w or 2 * CONT_IN_ACTIV + CONT
    activ = rect(cell, "Activ", x, y, x + w, y + h)
    if kind == "ptap":
        rect(cell, "pSD", x - PSD_AROUND_TAP, y - PSD_AROUND_TAP,
             x + w + PSD_AROUND_TAP, y + h + PSD_AROUND_TAP)
    column = x + w / 2
    low, high = contact_column(cell, column, y, y + h)
    box = rect(cell, "Metal1", column - CONT / 2, low - M1_END, column + CONT / 2, high + M1_END)
    return Terminal(net, box, "up"), activ


def via(cell, x, y, bottom, top, alone=True):
    """Cuts and square pads from metal bottom up to metal top, centred on (x, y).

    Returns the pad box on each metal. One cut a level; a pad is the cut with its
    enclosure, or the metal's minimum width where that is larger. With alone, pads are
    stretched along y to the metal's minimum area; a caller whose wires cover the pads
    passes alone=False.
    """
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pads = {}
    for lower, upper in zip(levels, levels[1:]):
        cut = CUTS[upper]
        half = CUT_SIZE[cut] / 2
        rect(cell, cut, x - half, y - half, x + half, y + half)
        for metal, margin in ((lower, CUT_BELOW[cut]), (upper, CUT_ABOVE[cut])):
            size = max(2 * (half + margin), WIDTH[metal])
            previous = pads.get(metal)
            if previous is None or previous[2] - previous[0] < size:
                pads[metal] = (x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    # a pad left alone on its metal must still meet the metal's minimum area (M1.d, Mn.d)
    for metal, (x0, y0, x1, y1) in list(pads.items()) if alone else []:
        need = MIN_AREA.get(metal, 0) / (x1 - x0)
        if y1 - y0 < need:
            grow = snap((need - (y1 - y0)) / 2 + GRID)
            pads[metal] = (x0, y0 - grow, x1, y1 + grow)
    return {metal: rect(cell, metal, *box) for metal, box in pads.items()}


def pad_size(bottom, top):
    """Side of the largest pad that via() draws between two metals."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    size = 0
    for lower, upper in zip(levels, levels[1:]):
        cut = CUTS[upper]
        size = max(size, CUT_SIZE[cut] + 2 * CUT_BELOW[cut], CUT_SIZE[cut] + 2 * CUT_ABOVE[cut],
                   WIDTH[lower], WIDTH[upper])
    return snap(size)


def cap_cmim(cell, x, y, w, l):
    """A cap_cmim of w by l with its MIM at (x, y).

    The bottom plate is Metal5 around the MIM (MIM.c), the top plate TopMetal1 on a grid of
    TopVia1 cuts as the kit's PCell places them (MIM.d, TV1.d). Returns the plate boxes
    {"top": TopMetal1, "bottom": Metal5}; the top plate is the device's first terminal.
    """
    rect(cell, "MIM", x, y, x + w, y + l)
    margin = RULES["Mim_c"]
    bottom = rect(cell, "Metal5", x - margin, y - margin, x + w + margin, y + l + margin)
    inside = RULES["Mim_d"]
    size = CUT_SIZE["TopVia1"]
    pitch = size + 0.84            # the kit PCell's TopVia1 pitch on a MIM
    columns = int((w - 2 * inside + 0.84) / pitch + 1e-6)
    rows = int((l - 2 * inside + 0.84) / pitch + 1e-6)
    x0 = snap(x + (w - columns * pitch + 0.84) / 2)
    y0 = snap(y + (l - rows * pitch + 0.84) / 2)
    for i in range(columns):
        for j in range(rows):
            rect(cell, "Vmim", x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    over = RULES["TV1_d"]
    top = rect(cell, "TopMetal1", x0 - over, y0 - over,
               x0 + (columns - 1) * pitch + size + over, y0 + (rows - 1) * pitch + size + over)
    return {"top": top, "bottom": bottom}


def poly_resistor(cell, x, y, w, l, to_body, nets):
    """What rhigh() and rppd() share: the body of w by l from (x, y) on PolyRes under SalBlock
    (Sal.c beyond its sides), and a GatPoly head at each end with one row of square contacts
    to_body from the body and its Metal1; the caller adds the implants and EXTBlock.
    nets = (bottom head, top head). Returns the two head terminals: the bottom one leaves
    downward, the top one upward."""
    head = to_body + CONT + CONT_IN_POLY
    rect(cell, "PolyRes", x, y, x + w, y + l)
    rect(cell, "GatPoly", x, y - head, x + w, y)
    rect(cell, "GatPoly", x, y + l, x + w, y + l + head)
    salblock = RULES["Sal_c"]
    rect(cell, "SalBlock", x - salblock, y, x + w + salblock, y + l)
    count = max(1, int((w - 2 * CONT_IN_POLY + CONT_SPACE) / (CONT + CONT_SPACE) + 1e-6))
    used = count * CONT + (count - 1) * CONT_SPACE
    start = snap(x + (w - used) / 2)
    terminals = []
    for net, bottom, side in ((nets[0], y - to_body - CONT, "down"), (nets[1], y + l + to_body, "up")):
        for index in range(count):
            left = start + index * (CONT + CONT_SPACE)
            rect(cell, "Cont", left, bottom, left + CONT, bottom + CONT)
        # the head's Metal1 spans the body at least, which meets M1.d for one contact
        left, right = min(start - M1_END, x), max(start + used + M1_END, x + w)
        box = rect(cell, "Metal1", left, bottom - M1_END, right, bottom + CONT + M1_END)
        terminals.append(Terminal(net, box, side))
    return terminals


def rhigh(cell, x, y, w, l, nets):
    """A straight rhigh resistor of body w by l from (x, y), current along y.

    Poly heads with one contact row each end, the body on PolyRes under SalBlock, pSD and
    nSD over all (the kit's high-resistance implant) and EXTBlock, as the kit's PCell draws
    them, but with square contacts in place of its contact bar. nets = (bottom head, top
    head). Returns the two head terminals: the bottom one leaves downward, the top one upward.
    """
    to_body = RULES["Rhi_d"]                      # contact to SalBlock
    terminals = poly_resistor(cell, x, y, w, l, to_body, nets)
    head = to_body + CONT + CONT_IN_POLY
    implant = RULES["Rhi_c"]
    for layer in ("pSD", "nSD", "EXTBlock"):
        rect(cell, layer, x - implant, y - head - implant, x + w + implant, y + l + head + implant)
    return terminals


def rppd(cell, x, y, w, l, nets):
    """A straight rppd resistor of body w by l from (x, y), current along y.

    As the kit's PCell draws it for b = 0: the body on PolyRes under SalBlock (Sal.c beyond
    its sides), GatPoly heads with one contact row each, Rppd.c from the SalBlock; pSD over
    all (Rppd.b around the poly) and no nSD, which tells the LVS deck rppd from rhigh;
    EXTBlock over the SalBlock and around each head (Rppd.d). Square contacts stand in for
    the PCell's contact bar, as in rhigh(). The deck measures w across the body where it
    meets a head and l along the PolyRes. nets = (bottom head, top head). Returns the two
    head terminals: the bottom one leaves downward, the top one upward.
    """
    to_body = RULES["Rppd_c"]                     # contact to SalBlock, min and max
    terminals = poly_resistor(cell, x, y, w, l, to_body, nets)
    head = to_body + CONT + CONT_IN_POLY
    salblock = RULES["Sal_c"]
    rect(cell, "EXTBlock", x - salblock, y, x + w + salblock, y + l)
    ext = RULES["Rppd_d"]
    rect(cell, "EXTBlock", x - ext, y - head - ext, x + w + ext, y)
    rect(cell, "EXTBlock", x - ext, y + l, x + w + ext, y + l + head + ext)
    implant = RULES["Rppd_b"]
    rect(cell, "pSD", x - implant, y - head - implant, x + w + implant, y + l + head + implant)
    return terminals


def pin(cell, net, metal, box):
    """A port of the top cell: the pin shape on the metal and its name as a label."""
    rect(cell, metal + ".pin", *box)
    number, texttype = LAYERS[metal + ".text"]
    centre = (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2))
    cell.add(gdstk.Label(net, centre, layer=number, texttype=texttype))
    number, texttype = LAYERS[metal + ".pin"]
    cell.add(gdstk.Label(net, centre, layer=number, texttype=texttype))
