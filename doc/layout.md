# Layout of the leaves

We draw each leaf of one path with a short gdstk script under `layout/`; the path cell will
place them. So far vn_comp is drawn; vn_ota, vn_sc and vn_capbank follow on the same
primitives.

| file | contents |
|---|---|
| `layout/kit.py` | the kit's layers and rules, and the primitives |
| `layout/rows.py` | rows of devices mirrored about the cell's axis, wired through Metal2 channels |
| `layout/vn_comp.py` | the comparator's rows |
| `layout/build.py` | writes `build/gds/{cell}.gds` for every drawn leaf |

## Build

`make layout` writes the GDS (`make test` builds it before `signoff run`). GDS, extraction and
sign-off output stay in `build/` and are never committed.

## Primitives

Layer numbers are read from the kit's KLayout layer properties (`sg13g2.lyp`) and every rule
value from the kit's DRC rule table (`sg13g2_tech_default.json`), by the kit's rule names, so
no number of the kit is restated. Coordinates snap to the 5 nm grid.

| primitive | arguments | draws |
|---|---|---|
| `mosfet` | cell, kind ("nmos", "pmos"), x, y, w (per finger), l, nets | fingers along x from the Activ corner (x, y); nets alternate diffusion and gate, `[sd, g, sd, g, ..., sd]`, so neighbouring fingers share a diffusion; a diffusion named None (the inner node of a stack) gets no contact. One contact column a diffusion (Cnt.c, Cnt.f), a poly contact below each finger, pSD for a PMOS (the NWell is the row's) |
| `mosfet_width` | l, fingers | the Activ length along the row |
| `tap` | cell, kind ("ptap", "ntap"), x, y, h, net, w | a substrate tap with pSD, or a well tap inside the row's NWell |
| `via` | cell, x, y, bottom, top, alone | one cut a level from metal bottom to metal top with square pads; alone pads are stretched to the metal's minimum area |
| `cap_cmim` | cell, x, y, w, l | MIM, Metal5 bottom plate (MIM.c), TopVia1 grid and TopMetal1 top plate as the kit's PCell places them |
| `rhigh` | cell, x, y, w, l, nets | a straight rhigh: PolyRes body under SalBlock, poly heads with a contact row, pSD, nSD and EXTBlock over all |
| `pin` | cell, net, metal, box | a port: pin shape and label on the metal, in the top cell |

Every primitive returns its terminals (a Metal1 box, its net and the side its wire leaves) or
its plates. Source and drain terminals leave upward, gate terminals downward; the gate contacts
sit 0.23 µm below Activ so that their Metal1 clears the source and drain Metal1 by 0.2 µm.

## Rows and channels

A leaf is a stack of rows. Each row is given by its left half from the outside in and an
optional centre device; the right half is the left half reversed with every net replaced by its
partner (XP by XN, ON by OP, Q by QB), so matched devices are exact mirror images about x = 0.
A PMOS row has one NWell and one pSD over all its PMOS (pSD.b).

Below each row lies a gate channel and above it a source-drain channel, one Metal2 track for
each net that the row brings there; a terminal reaches its track with a Metal1 line and one
Via1. A net with tracks in two channels, or a port, gets a Metal3 spine near the mean of its
wires: a pair's two nets at mirrored places, a net that is its own partner on both sides. In a
channel the nets that are their own partner take the middle tracks and each pair's two nets lie
at equal distances from the middle; the net whose wires in that channel lean left takes the
lower track, so where crossed rows swap sides the pair swaps tracks too. Ports are labelled on
their spine, on Metal3.

## vn_comp

Rows from the bottom:

1. the tail XM0, two fingers of 1.5 µm on the axis, substrate taps at both ends;
2. the first row of the main pair, one diffusion `T INP XP INP T INN XN INN T` (half of XM1
   left, half of XM2 right), with the dither pair XMD1 and XMD2 beside it, mirrored;
3. the second row of the main pair, crossed: `T INN XN INN T INP XP INP T`, so each input
   device's centroid is the centre of the cell;
4. the cross-coupled NMOS XM3 and XM4 on the axis, the output inverters' NMOS beside them and
   the SR latch's NMOS outside;
5. every PMOS: XM5 and XM6 on the axis, then the precharge pairs, the output inverters and
   the SR latch's series stacks, well taps at both ends.

The cell is 14.6 µm by 38.7 µm (566 µm²).

## Results

All from `signoff run signoff/vn_comp.toml` on the GDS of `make layout`:

| check | result |
|---|---|
| DRC (the kit's KLayout deck, main and maximal rules, density and antennas aside) | 0 errors |
| LVS (Magic extraction, netgen) | match |

Wiring capacitance of the extracted comparator (`signoff extract signoff/vn_comp.toml`, sum
of each net's capacitors): XP 11.1 fF, XN 11.3 fF, ON 6.3 fF, OP 6.6 fF, ONB 5.9 fF, OPB 6.3 fF,
Q 11.0 fF, QB 9.8 fF, T 12.4 fF, CK 17.8 fF. The schematic's estimates were 1 to 1.5 fF.

The comparator bench on the extracted comparator (`signoff sim signoff/vouch_notch.toml comp
--corner X`, extracted):

| corner | dither_mv | offset_mv | tdec_ps | CK edge, ps |
|---|---|---|---|---|
| tt | 28.93 | 4.19 | 1005 | 388 |
| ss_hot | 27.37 | 4.85 | 1595 | 450 |
| ss_cold | 41.31 | 3.98 | 1837 | 400 |
| ff_cold | 29.97 | 3.50 | 667 | 329 |

The offset is systematic and comes from the wiring (doc/failures.md); the loop shapes it like
the dither. The dither pair was sized on the extracted netlist; at ss_cold it is worth 42% more
than at tt. The schematic alone, with no wiring (`signoff sim signoff/vouch_notch.toml comp
--corner X --schematic`), gives 20.1 mV, 0.01 mV and 611 ps at tt and 33.4 mV, 0.00 mV and
1206 ps at ss_cold.

We checked cap_cmim, rhigh and a via stack up to Metal5 once through the same DRC and LVS in
a cell that is not kept: 0 errors and a match.
