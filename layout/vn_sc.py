"""vn_sc drawn: one path's switches, their phase inverters and the DAC (spice/vn_sc.spice).

Rows from the bottom, away from the bank: the logic NMOS with the dither capacitors, the logic
PMOS, the input chain's NMOS, the input chain's PMOS on their own wells, the band of the four
bootstrapped beta switches (their capacitors, their PMOS, their NMOS), the NMOS of the DAC and
output resets, their PMOS on VCM, and at the top, next to the bank's pins, the top-plate
switches with the integrator reset. Each row is mirrored about the cell's axis: the P side of
every pair on the left, the N side on the right. The bank's nets and VREFP leave on the top
edge, every other port but the supplies on the bottom edge.
"""

from dataclasses import dataclass

import kit
from kit import snap
from rows import GAP, TAP_GAP, Capacitor, Device, Row, Tap, build

NAME = "vn_sc"

PORTS = ["XP", "XN", "OUTP", "OUTN", "XTP", "XTN", "XDP", "XDN", "BI1P", "BI1N", "BI2P", "BI2N",
         "BDP", "BDN", "BBP", "BBN", "INP", "INN", "OTHP", "OTHN", "VREFP", "VREFN", "VCM",
         "PHA", "PHAE", "PHC", "PHCE", "POL", "YS", "DITH", "TEST", "CHOP", "RST", "DP", "DN",
         "DOUT", "VDDD", "VSS"]

# The bank's pins face this cell's top edge; the phases, the pins and the OTA's side below
TOP = ["XP", "XN", "OUTP", "OUTN", "XTP", "XTN", "XDP", "XDN", "BI1P", "BI1N", "BI2P", "BI2N",
       "BDP", "BDN", "BBP", "BBN", "VREFP"]
BOTTOM = ["INP", "INN", "OTHP", "OTHN", "VREFN", "VCM", "PHA", "PHAE", "PHC", "PHCE", "POL",
          "YS", "DITH", "TEST", "CHOP", "RST", "DP", "DN", "DOUT"]
EDGES = {**{net: "top" for net in TOP}, **{net: "bottom" for net in BOTTOM}}

PARTNER = {}
for a, b in (("XP", "XN"), ("OUTP", "OUTN"), ("XTP", "XTN"), ("XDP", "XDN"), ("BI1P", "BI1N"),
             ("BI2P", "BI2N"), ("BDP", "BDN"), ("BBP", "BBN"), ("INP", "INN"), ("OTHP", "OTHN"),
             ("UP", "UN"), ("VP", "VN"), ("WP", "WN"), ("DP", "DN"), ("DITH", "DITHB"),
             ("CHOP", "CHOPB"), ("YS", "YSB")):
    PARTNER[a], PARTNER[b] = b, a

FINGER = 4.0          # widest finger of the switch rows
L = 0.13

# Half of the PWell that must separate two NWells on different nets (NW.b1), plus the NWell's
# enclosure of the PMOS (NW.c): a well group keeps this much to its item's edge
WELL_PAD = snap(kit.RULES["NW_c"] + kit.RULES["NW_b1"] / 2)


def fingers(drain, gate, source, count):
    """Nets of a multi-finger device; the outer diffusions are the source for an even count."""
    nets = [source]
    for index in range(count):
        nets += [gate, drain if index % 2 == 0 else source]
    return nets


def switch(kind, a, gate, b, w):
    """One switch of width w in fingers of at most FINGER; b takes the first diffusion, and
    both outer ones for an even count."""
    count = max(1, round(w / FINGER))
    return Device(kind, snap(w / count), L, fingers(a, gate, b, count))


@dataclass
class Well:
    """PMOS and their well tap on one NWell; the group keeps WELL_PAD to its edges, so two
    groups on different nets lie NW.b1 apart in one row."""
    items: list

    def mirrored(self, partner):
        return Well([item.mirrored(partner) for item in reversed(self.items)])

    def span(self):
        members = self.items
        gaps = [TAP_GAP if isinstance(a, Tap) or isinstance(b, Tap) else GAP
                for a, b in zip(members, members[1:])]
        return snap(sum(m.span() for m in members) + sum(gaps) + 2 * WELL_PAD)

    def height(self):
        return max(m.height() for m in self.items)

    def draw(self, cell, x, y, height):
        members = self.items
        terminals, boxes = [], []
        cursor = snap(x + WELL_PAD)
        for index, member in enumerate(members):
            found, box, _ = member.draw(cell, cursor, y, height)
            terminals += found
            boxes.append((member, box))
            if index + 1 < len(members):
                after = members[index + 1]
                gap = TAP_GAP if isinstance(member, Tap) or isinstance(after, Tap) else GAP
                cursor = snap(cursor + member.span() + gap)
        margin = kit.NWELL_AROUND_PMOS
        left, right = boxes[0][1][0], boxes[-1][1][2]
        kit.rect(cell, "NWell", left - margin, y - margin, right + margin, y + height + margin)
        # one pSD over each run of PMOS between taps (pSD.b), never over a tap
        side, end = kit.PSD_AROUND_PMOS, kit.PSD_AROUND_PMOS_END
        runs, run = [], []
        for member, box in boxes + [(None, None)]:
            if isinstance(member, Device):
                run.append(box)
            elif run:
                runs.append(run)
                run = []
        for run in runs:
            kit.rect(cell, "pSD", run[0][0] - side, y - end, run[-1][2] + side, y + height + end)
        return terminals, (x, y, x + self.span(), y + height), []


def tapped(net, items):
    """A well group tied to net by a tap at its outer end."""
    return Well([Tap("ntap", net)] + items)


@dataclass
class Group:
    """Items side by side, centred in a fixed width, so that the groups of a row stand over
    the capacitors of another row, one a column."""
    items: list
    width: float

    def mirrored(self, partner):
        return Group([item.mirrored(partner) for item in reversed(self.items)], self.width)

    def _gaps(self):
        return [TAP_GAP if isinstance(a, Tap) or isinstance(b, Tap) else GAP
                for a, b in zip(self.items, self.items[1:])]

    def span(self):
        used = sum(m.span() for m in self.items) + sum(self._gaps())
        assert used <= self.width + kit.GRID, f"group of {used:.2f} um in {self.width} um"
        return snap(self.width)

    def height(self):
        return max(m.height() for m in self.items)

    def draw(self, cell, x, y, height):
        gaps = self._gaps()
        used = sum(m.span() for m in self.items) + sum(gaps)
        cursor = snap(x + (self.span() - used) / 2)
        terminals, blocked = [], []
        for index, member in enumerate(self.items):
            found, _, stops = member.draw(cell, cursor, y, height)
            terminals += found
            blocked += stops
            if index < len(gaps):
                cursor = snap(cursor + member.span() + gaps[index])
        return terminals, (x, y, x + self.span(), y + height), blocked


# BOOTSTRAPPED SWITCHES
# Each of the four is one column: its capacitor, above it its PMOS, above those its NMOS, so
# that G and T stay within the column and two rows away from the top-plate nets
BOOT_CAP = Capacitor(14.0, 14.0, ["T", "K"])
# P and C each hold a 3 um MIM to VSS beside the bootstrap capacitor (spice/vn_sc.spice)
NODE_CAP = Capacitor(3.0, 3.0, ["P", "VSS"])
COLUMN = snap(BOOT_CAP.span() + 2 * (NODE_CAP.span() + GAP))


def boot(name, a, b, on, off, w):
    """The rows' items of one vn_boot instance, its inner nets named after it (XbBOP_G)."""
    g, t, k, p, c = (f"{name}_{node}" for node in "GTKPC")
    capacitor = Group([Capacitor(NODE_CAP.w, NODE_CAP.l, [p, "VSS"]),
                       Capacitor(BOOT_CAP.w, BOOT_CAP.l, [t, k]),
                       Capacitor(NODE_CAP.w, NODE_CAP.l, [c, "VSS"])], COLUMN)
    # the floating well on T with its own tap; XMp alone on VDDD
    pmos = Group([tapped(t, [Device("pmos", 1.0, L, ["VDDD", g, t]),
                             Device("pmos", 2.0, L, [t, p, g])]),
                  tapped("VDDD", [Device("pmos", 0.5, L, [p, on, "VDDD"])])], COLUMN)
    # XMs, then XMa, XMk, XMd and the cascode XMc on one diffusion, and XMq
    nmos = Group([Tap("ptap", "VSS"),
                  switch("nmos", b, g, a, w),
                  Device("nmos", 1.0, L, [a, g, k, off, "VSS", off, c, "VDDD", g]),
                  Device("nmos", 0.5, L, [p, on, k])], COLUMN)
    return capacitor, pmos, nmos


# P side from the outside in: BB to the other path's output, BB to VCM
BOOTS = [boot("XbBOP", "OTHP", "BBP", "PHA", "AB", 12.0),
         boot("XbBVP", "VCM", "BBP", "PHC", "CB", 6.0)]
for name in ("XbBOP", "XbBVP"):
    for node in "GTKPC":
        mate = name[:-1] + "N"
        PARTNER[f"{name}_{node}"], PARTNER[f"{mate}_{node}"] = f"{mate}_{node}", f"{name}_{node}"


# PMOS of the resets to VCM, P side from the outside in; one VCM well holds both sides
VCM_HALF = [switch("pmos", "BDP", "AB", "VCM", 2.0),
            switch("pmos", "OUTP", "RSTB", "VCM", 16.0),
            switch("pmos", "BI1P", "AB", "VCM", 4.0)]


ROWS = [
    # LOGIC NMOS AND DITHER CAPACITORS
    # From the outside: XCDP, the dither select XMDSP, the self-test XMRNP, the DAC's XMDNP;
    # in the middle the inverters' NMOS on shared sources, XMQN, XMDCN and the de-chop NMOS
    Row(left=[Capacitor(5.77, 5.77, ["DP", "VSS"]), Tap("ptap", "VSS"),
              Device("nmos", 0.3, L, ["DP", "DITH", "VREFN"]),
              Device("nmos", 1.0, L, ["UP", "CHOP", "QN"]),
              Device("nmos", 1.5, L, ["BDP", "YSB", "CN"])],
        centre=[Device("nmos", 2.0, L, ["AEB", "PHAE", "VSS", "PHCE", "CEB"]),
                Device("nmos", 2.0, L, ["AB", "PHA", "VSS", "PHC", "CB"]),
                Device("nmos", 1.0, L, ["POLB", "POL", "VSS"]),
                Device("nmos", 0.5, L, ["YSB", "YS", "VSS", "TEST", "TESTB"]),
                Device("nmos", 0.5, L, ["CHOPB", "CHOP", "VSS", "RST", "RSTB"]),
                Device("nmos", 0.3, L, ["DITHB", "DITH", "VSS"]),
                Device("nmos", 1.0, L, ["QN", "TEST", "VREFN"]),
                Device("nmos", 3.0, L, ["CN", "PHC", "VREFN"]),
                Device("nmos", 0.5, L, ["YS", "POLB", "DOUT", "POL", "YSB"])]),

    # LOGIC PMOS, ALL ON VDDD
    # From the outside: XMDDP, XMRPP, XMDPP; in the middle the inverters' PMOS, XMQP, XMDCP
    # and the de-chop PMOS, with a well tap
    Row(left=[Tap("ntap", "VDDD"),
              Device("pmos", 0.6, L, ["DP", "DITH", "VREFP"]),
              Device("pmos", 2.0, L, ["UP", "CHOP", "QP"]),
              Device("pmos", 3.0, L, ["BDP", "YSB", "CP"])],
        centre=[Device("pmos", 4.0, L, ["AEB", "PHAE", "VDDD", "PHCE", "CEB"]),
                Device("pmos", 4.0, L, ["AB", "PHA", "VDDD", "PHC", "CB"]),
                Device("pmos", 2.0, L, ["POLB", "POL", "VDDD"]),
                Device("pmos", 1.0, L, ["YSB", "YS", "VDDD", "TEST", "TESTB"]),
                Device("pmos", 1.0, L, ["CHOPB", "CHOP", "VDDD", "RST", "RSTB"]),
                Device("pmos", 0.6, L, ["DITHB", "DITH", "VDDD"]),
                Device("pmos", 2.0, L, ["QP", "TESTB", "VREFP"]),
                Device("pmos", 3.0, L, ["CP", "CB", "VREFP", "CB", "CP"]),
                Device("pmos", 1.0, L, ["YS", "POL", "DOUT", "POLB", "YSB"])],
        nwell=True),

    # INPUT CHAIN NMOS
    # From the outside: TEST select XtMP, sampler XtSP, chopper XtCSP with XtCXN on one
    # diffusion, join XtJP, BI1's reset XtI1VP, and BI2's TEST hold XMWP, XMWAP, XMWCP
    Row(left=[Tap("ptap", "VSS"),
              switch("nmos", "UP", "TESTB", "INP", 4.0),
              switch("nmos", "VP", "PHC", "UP", 4.0),
              Device("nmos", 4.0, L, ["BI1P", "POL", "VP", "POLB", "BI1N"]),
              switch("nmos", "BI2P", "TESTB", "BI1P", 4.0),
              switch("nmos", "BI1P", "PHA", "VCM", 2.0),
              Device("nmos", 2.0, L, ["BI2P", "TEST", "WP", "PHA", "VCM", "PHC", "WP"])]),

    # INPUT CHAIN PMOS
    # Each on a well tied to its quiet side: the pin, the sampler's input, the chopper's
    # input, BI1
    Row(left=[tapped("INP", [switch("pmos", "UP", "TEST", "INP", 8.0)]),
              tapped("UP", [switch("pmos", "VP", "CB", "UP", 8.0)]),
              tapped("VP", [switch("pmos", "BI1P", "POLB", "VP", 8.0),
                          switch("pmos", "BI1N", "POL", "VP", 8.0)]),
              tapped("BI1P", [switch("pmos", "BI2P", "TEST", "BI1P", 8.0)])]),

    # BOOTSTRAP CAPACITORS
    Row(left=[column[0] for column in BOOTS]),

    # BOOTSTRAP PMOS
    Row(left=[column[1] for column in BOOTS]),

    # BOOTSTRAP NMOS
    Row(left=[column[2] for column in BOOTS]),

    # DAC AND OUTPUT RESET NMOS
    # From the outside: XtDVP2 (BD to VCM), XtVP (OUT to VCM)
    Row(left=[Tap("ptap", "VSS"),
              switch("nmos", "BDP", "PHA", "VCM", 1.0),
              switch("nmos", "OUTP", "RST", "VCM", 2.0)]),

    # DAC AND OUTPUT RESET PMOS
    # One well on VCM for XtDVP2, XtVP and BI1's reset XtI1VP of both sides
    Row(left=[],
        centre=Well(VCM_HALF + [Tap("ntap", "VCM")]
                    + [item.mirrored(PARTNER) for item in reversed(VCM_HALF)])),

    # TOP-PLATE SWITCHES, next to the bank's pins
    # From the outside: the integrator reset XpRP, the C_D top switches XpDVP and XpDXP on
    # one diffusion, XpTXP and XpTVP. Single PMOS at the top plates' VREFP level, wells on
    # VDDD
    Row(left=[Tap("ptap", "VSS"),
              tapped("VDDD", [Device("pmos", 1.0, L, ["XP", "RSTB", "VREFP"]),
                            Device("pmos", 4.0, L, ["VREFP", "AEB", "XDP", "CEB", "XP"]),
                            switch("pmos", "XTP", "AEB", "XP", 24.0),
                            switch("pmos", "XTP", "CEB", "VREFP", 24.0)])]),
]


def draw():
    return build(NAME, ROWS, PARTNER, PORTS, EDGES, pack=True)
