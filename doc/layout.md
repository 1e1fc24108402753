# Layout of the leaves

We draw each leaf of one path with a short gdstk script under `layout/`; the path cell will
place them. vn_comp, vn_capbank, vn_ota and vn_sc are drawn.

| file | contents |
|---|---|
| `layout/kit.py` | the kit's layers and rules, and the primitives |
| `layout/rows.py` | rows of devices mirrored about the cell's axis, wired through Metal2 channels |
| `layout/vn_comp.py` | the comparator's rows |
| `layout/vn_capbank.py` | the capacitor bank: unit grid, column tracks, buses and pins, switch stacks, inverters |
| `layout/vn_ota.py` | the OTA's rows |
| `layout/vn_sc.py` | one path's switches: rows, PMOS well groups on their own nets, the bootstrap switches in columns |
| `layout/build.py` | writes `build/gds/{cell}.gds` for every drawn leaf |
| `layout/picture.py` | a PNG of a drawn leaf in the kit's colours, or of a path's leaves placed side by side |

## Build

`make layout` writes the GDS (`make test` builds it before `signoff run`). GDS, extraction and
sign-off output stay in `build/` and are never committed.

## Primitives

Layer numbers are read from the kit's KLayout layer properties (`sg13g2.lyp`) and every rule
value from the kit's DRC rule table (`sg13g2_tech_default.json`), by the kit's rule names, so
no number of the kit is restated. Coordinates snap to the 5 nm grid.

| primitive | arguments | draws |
|---|---|---|
| `mosfet` | cell, kind ("nmos", "pmos"), x, y, w (per finger), l, nets, gap, shield | fingers along x from the Activ corner (x, y); nets alternate diffusion and gate, `[sd, g, sd, g, ..., sd]`, so neighbouring fingers share a diffusion; a diffusion named None (the inner node of a stack) gets no contact. One contact column a diffusion (Cnt.c, Cnt.f, or gap from the gate), a poly contact below each finger, pSD for a PMOS (the NWell is the row's). A finger narrower than a contact gets contact-high Activ around each contact column, Gat.d from the gate's end cap. shield puts a Metal1 strip on each gate, tied to it, between its source and drain contacts |
| `mosfet_width` | l, fingers, gap | the Activ length along the row |
| `tap` | cell, kind ("ptap", "ntap"), x, y, h, net, w | a substrate tap with pSD, or a well tap inside the row's NWell |
| `via` | cell, x, y, bottom, top, alone | one cut a level from metal bottom to metal top (up to TopMetal2) with square pads; alone pads are stretched to the metal's minimum area |
| `cap_cmim` | cell, x, y, w, l | MIM, Metal5 bottom plate (MIM.c), TopVia1 grid and TopMetal1 top plate as the kit's PCell places them |
| `rhigh` | cell, x, y, w, l, nets | a straight rhigh: PolyRes body under SalBlock, poly heads with a contact row, pSD, nSD and EXTBlock over all |
| `rppd` | cell, x, y, w, l, nets | a straight rppd as the kit's PCell draws it: PolyRes body under SalBlock and EXTBlock, poly heads with a contact row and EXTBlock around them, pSD over all and no nSD (which tells the LVS deck rppd from rhigh) |
| `pin` | cell, net, metal, box | a port: pin shape and label on the metal, in the top cell |

Every primitive returns its terminals (a Metal1 box, its net and the side its wire leaves) or
its plates. Source and drain terminals leave upward, gate terminals downward; the gate contacts
sit 0.23 µm below Activ so that their Metal1 clears the source and drain Metal1 by 0.2 µm.

## Rows and channels

A leaf is a stack of rows. Each row is given by its left half from the outside in and an
optional centre device; the right half is the left half reversed with every net replaced by its
partner (XP by XN, ON by OP, Q by QB), so matched devices are exact mirror images about x = 0.
A PMOS row has one NWell and one pSD over each run of its PMOS between two taps (pSD.b), so
that a well tap in the middle of a row stays n+ and ties the well.

A row's centre may be a list of items, drawn as given (not mirrored), and a tap may be made
wider where a low row would leave it under the minimum Activ or pSD area. A block drawn with
`labels=False` inside a larger leaf gets no pins, and hands its spines to the caller.

Below each row lies a gate channel and above it a source-drain channel, one Metal2 track for
each net that the row brings there; a terminal reaches its track with a Metal1 line and one
Via1. A net with tracks in two channels, or a port, gets a Metal3 spine near the mean of its
wires: a pair's two nets at mirrored places, a net that is its own partner on both sides. In a
channel the nets that are their own partner take the middle tracks and each pair's two nets lie
at equal distances from the middle; the net whose wires in that channel lean left takes the
lower track, so where crossed rows swap sides the pair swaps tracks too. Ports are labelled on
their spine, on Metal3.

| item | arguments | in its row |
|---|---|---|
| `Device` | kind, w (per finger), l, nets | a MOSFET, as `mosfet` draws it |
| `Tap` | kind, net | a tap as tall as the row |
| `Resistor` | w, l, nets (bottom, top), kind ("rhigh", the default, or "rppd") | a straight resistor, 0.3 µm clear of its neighbours on each side; its heads leave down and up |
| `Capacitor` | w, l, nets (top, bottom) | a cap_cmim whose Metal5 plate fills the item's width; the bottom plate reaches a Metal1 to Metal5 stack below the MIM, the top plate runs up on TopMetal1 over the MIM's edge to a stack above it |

A row's centre may be a list of items, drawn as given and not mirrored: the devices that have
no partner. No spine crosses a capacitor's stack: a spine that would is moved to the next free
place. A port may be given an edge (bottom or top): its spine runs on to that edge of the cell
and its pin is drawn there. With `pack`, a track takes the lowest level of its channel where it
clears the tracks already there, and a pair whose two tracks clear each other shares one level;
vn_comp does not use it (see doc/failures.md, "Systematic offset from the drawn wiring"). Also
with `pack`, the nets given as `apart` (with their partners) keep a free place on either side:
no other spine in the places beside theirs and no other track on the levels beside theirs where
the two overlap. Every spine has a place of its own unless `share` is given: then spines whose
channels do not meet may stand at the same place, one above the other. vn_ota uses both; the
other leaves use neither.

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

## vn_comp results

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

## vn_capbank

![vn_capbank, drawn](vn_capbank_layout.png)

The figure is the drawn cell from `make layout` (layout only, no simulation); the second one
shows the left switch stack over the top rows.

![vn_capbank, left switch stack](vn_capbank_stack.png)

### Floorplan

The array is 33 columns by 12 rows of units at 12.0 µm by 9.96 µm in a ring of dummies (35 by
14 sites: 292 units and 198 dummies). Each column carries one kind of top plate, P and N: C_F
(X), C_in and the fixed C_β (XT), C_D (XD), or one β bit. Two TopMetal2 tracks run over every
column, P 2 µm left of its axis and N 2 µm right, and each unit reaches its own track through
one TopVia2. Each bottom plate drops to a Metal4 track under its column, one for each bottom
net that the column uses.

Below the array the bottom-net tracks end on Metal3 buses and the X, XT and XD tracks on
TopMetal1 buses, with grounded Metal5 between the two. The pins are on the bottom edge, on
TopMetal2 for the top plates and Metal4 for the bottom plates, P left of the axis and N
mirrored: X and OUT in the channel next to the centre column, then XT and BB, XD and BD, BI1,
BI2. The bit tracks go up instead, each to a Metal3 joiner of its own that runs to the code
switch and keeper of its bit: P in a stack at the top left, N at the top right, each with its
well tap. XT reaches the stacks on TopMetal2 up the sides of the array. The six code inverters
sit at the top centre, with the CODE pins above them, and the code, VREFP and VDDD lines run
across the top on Metal2. The cell is 488 µm by 255 µm (0.124 mm²), much more than the plan's
0.05 mm² for both banks (open, below).

### Common centroid

The right half of the array mirrors the left with P and N exchanged. In every column a type
takes pairs of rows r and 11 − r, its P unit on one and its N unit on the other, so every type
of every column has its centroid on the array's middle row, and each mirror pair of columns
puts P and N on the same centre in x. Column order from the centre outward (each on both
sides): C_F (the centre column), bit 0, C_F, bit 5, XT (C_in 2u and C_β), bit 1, C_F, bit 4,
C_D, bit 5, XT (C_in 6u and C_β), bit 2, C_F, bit 3, bit 5, XT (C_β), bit 4. So C_F and the
bits alternate, and every type's P and N units share the array's centre exactly, with two
exceptions that the counts force: C_F has 41 units a side, so the centre column holds 5 a side
and C_F's centroid sits 0.12 µm off in y; bit 0 has one unit a side, in the columns next to the
centre, 12 µm off in x and 5 µm in y (a gradient moves 1u by that distance).

### Identical surroundings

Every site holds a unit on the same grid, dummies too, and every top plate is widened the same
way on both sides whether its TopVia2 is on the left or the right. A grounded TopMetal1 grid
runs between all rows and columns, 1.64 µm from each top plate, a grounded TopMetal2 track
over each column strip, and a grounded Metal5 mesh 0.8 µm around each bottom plate; all three
join at every crossing. Dummies tie their top plates to the grid and their bottom plates to
the mesh.

We found in a scratch extraction that without the TopMetal1 strips between rows a top plate
couples about 40 aF to the bottom plate of the unit above or below it, 0.08% of a unit, so a
unit's charge depended on what its neighbours were (`doc/failures.md`). With the strips the
rows are 9.96 µm apart, and in the same test the neighbours' share no longer shows.

### Shielding

The top-plate nodes (X, XT, XD and the bit tops) are on TopMetal1 and TopMetal2, above grounded
Metal5; the nets that move in the active slot on the other side of the array (BB, the other
path's output, and OUT) are on Metal5, Metal4 and Metal3 below it. The only places where the
two kinds of plate face each other are a unit's own MIM and the 0.8 µm gaps in the mesh. Every
column's pair of tracks runs between grounded TopMetal2 tracks, and the grounded tracks go on
through the top region, where the bit tracks (which ride on BB while their bit is clear) pass
over the joiners of other bits only with the Metal5 plane between. The joiners run on Metal3
under that plane, with a grounded Metal3 line between any two levels. In the bottom band the
Metal3 buses of the bottom plates lie under the plane and the TopMetal1 buses of the top plates
over it. In the code switch a Metal1 strip on the gate, tied to it, stands between the drain
(bit top) and source (XT) contacts; XT leaves the switch downward and through the plane to
TopMetal2, the bit top upward to its joiner, with a grounded Metal3 line between.

### Results

From `signoff run -j 2 signoff/vn_capbank.toml` on the GDS of `make layout`:

| check | result |
|---|---|
| DRC (the kit's KLayout deck, main and maximal rules, density and antennas aside) | 0 errors |
| LVS (Magic extraction, netgen) | match, 328 devices, 25 ports |
| capbank_beta (row, at most 150 ppm) | 22.7 ppm at tt, 21.7 at ss_hot, 21.0 at ss_cold, 22.1 at ff_cold: met |

The bank bench (`benches/capbank.sp`) drives the bank alone at its pins: X held at 0.85 V
through 10 Ω, XT joined to it through 100 Ω, every other plate at VCM through 50 Ω, and six
windows of 100 ns in which OUTP, OUTN, BBP, BBN, XP and XN each step by 0.1 V with a 1 ns edge.
The network is linear, so the differential drive of the active slot is the difference of the
single steps. Each window's charge is the integral of the holding currents over 40 ns less the
leakage before the step, per volt that the stepped pin itself moved. Signed β errors from the
same run, extracted, in ppm:

| corner | code 0 P / N | code 32 P / N | code 55 P / N | C_F, fF | parasitic on X, fF |
|---|---|---|---|---|---|
| tt | 11.6 / 4.7 | 5.1 / -10.9 | 21.8 / 22.7 | 2101.9 | 331.1 |
| ss_hot | 3.6 / -2.0 | 6.0 / -8.9 | 20.0 / 21.7 | 2307.1 | 331.1 |
| ss_cold | 6.4 / 0.3 | 8.6 / -8.8 | 19.4 / 21.0 | 2306.3 | 331.1 |
| ff_cold | 22.1 / 16.2 | 2.7 / -16.3 | 19.0 / 21.6 | 1896.8 | 331.1 |

The schematic (`signoff sim signoff/vn_capbank.toml capbank --corner X --schematic`) reads 31.8,
26.2, 27.9 and 42.9 ppm at tt, ss_hot, ss_cold and ff_cold, every error negative (β low). It
comes from the keepers: the same bench with the keepers taken out of a scratch copy of the
schematic reads under 1 ppm. The drawn bank adds +21 to +53 ppm of its own at tt; it grew
when we opened the mesh gaps around the bottom plates from 0.24 to 0.8 µm and shrank when each
bottom-plate track stopped at its highest unit, so most of it is the top-plate tracks' coupling
to the BB tracks through those gaps. The same figures
come from `signoff sim signoff/vouch_notch.toml capbank --corner X` at the four corners.

Wiring capacitance of the extracted bank (`signoff extract signoff/vn_capbank.toml`, sum of
each net's capacitors, P side; the N side is within 4%), where the schematic had estimates of
15, 25, 15 and 20 fF on X, XT, OUT and BB and 0.25 fF a unit on every bottom plate:

| net | total, fF | to VSS and VDDD, fF | the rest |
|---|---|---|---|
| XP | 350 | 218 | 108 fF to XN (the two tracks over each C_F column), 18 fF to OUTP |
| XTP | 390 | 239 | mostly XTN |
| XDP | 137 | 75 | |
| OUTP | 312 | 196 | |
| BBP | 781 | 476 | BBN and the bit tops |
| BI1P, BI2P, BDP | 57, 117, 101 | 24, 45, 55 | |
| T5P | 263 | 180 | |

Open: the area is about five times the plan's share, set by the TopMetal2 pitch (two tracks
and a grounded track a column, 12 µm) and the TopMetal1 strip between rows (9.96 µm), by 104
dummies inside the array (columns of one kind, so the small bits fill few sites of their
columns) and by the switch stacks at the corners. The 331 fF on X and the 0.78 pF on BB load
the OTAs more than the estimates did; the OTA benches now see them through the extracted bank.

## vn_ota

![vn_ota](vn_ota_layout.png)

The drawn OTA, 49.0 µm by 186.5 µm (9148 µm²); the picture comes from
`$PYTHON_EXE layout/picture.py build/gds/vn_ota.gds doc/vn_ota_layout.png 260` after
`make layout` ($PYTHON_EXE is the Python with the klayout module). Rows from the bottom:

1. the tail XM0, eight fingers on the axis, with the CMFB sinks XM9 and XM10 mirrored beside it;
2. the first row of the input pair, one diffusion of ten fingers: five of XM2 (INN, FOLDP) left
   and five of XM1 right, sharing TAIL in the middle; an all-VSS dummy and a substrate tap at
   each end;
3. the second row of the pair, crossed, so each device's centroid is the centre of the pair;
4. the folding PMOS XM3 and XM4, twelve fingers each, next to the axis, with the PMOS of the
   NMOS-cascode boost (pair XA1-XA2, tail XA5) outside; the bias PMOS XP1-XP6 and a well tap in
   the middle;
5. the NMOS cascodes XM7 and XM8 next to the axis and their boost loads XA3-XA4 outside, above
   the boost pairs; a substrate tap, the bias NMOS, the reference cascodes XN1C and XN2C and
   the CMFB reference's replica (XN5-XN10) in the middle;
6. the level-shift resistors XR1 and XR2 mirrored, their SHP and SHN heads on top; the bias
   cascode level XRB, the reference resistors XR4 (rppd) and XR5 (rhigh, as XR1) and the two
   rppd halves of XR6 in the middle;
7. the NMOS of the PMOS-cascode boost (tail XB5, pair XB1-XB2) and the level-shift sinks XS1
   and XS2 mirrored, a substrate tap in the middle;
8. the PMOS cascodes XM5 and XM6 with their boost loads XB3-XB4 outside and the level-shift
   bypasses XC1 and XC2 inside, a well tap in the middle;
9. the CMFB from here up: the PMOS of its transmission gates mirrored, the phase inverters'
   PMOS in the middle;
10. the NMOS of the transmission gates and the bottom-plate switches mirrored, the inverters'
    NMOS and the common-mode hold XH1 in the middle;
11. the refresh capacitors XCR1 to XCR4;
12. the sense capacitors XCS1 and XCS2, on a row of their own so that no row is wider than the
    bias rows.

The order follows the boost amplifiers and the level shift. Each boost amplifier has its input
pair in the row just below its cascode and its mirror load in the cascode's row, so that its
output (GNP, GPP) and its mirror node (AN1, AP1) span one row; the level-shift node SHP spans
only the row of the boost pair and the sink, between the resistor's head below it and the
bypass's plate above it. The refresh nets and the phases stay in the CMFB's rows at the top; of
the CMFB's nets only CMFB, the sinks' gate, and the reference VBREF run down through the core.
SHP, GPP, GNP, AP1, AN1, FOLDP and their partners are `apart`, and the spines `share` places.

The OUTP side is on the left and the OUTN side its mirror image. INP, INN and IBIAS have their
pins at the bottom edge; OUTP, OUTN, VCM, PHA, PHC and RST at the top edge, where the CMFB sits;
VDDA and VSS are pinned on their spines. Every PMOS row has well taps at both ends, rows 4 and 8
one in the middle too; every NMOS row has substrate taps at both ends, rows 5 and 7 one in the
middle too (row 5 is too wide for its end taps alone, LU.b). The tracks are packed (`pack`).

XR6 (rppd, 48 µm in all) is two halves of 24 µm in series in the schematic and in the drawing,
so that it fits the row of the other resistors. Every device has the schematic's W, L and
finger count.

### vn_ota results

`signoff run signoff/vn_ota.toml` on the GDS of `make layout` (2026-12-22, the bias with its reference cascodes and rppd headroom; again on 2026-12-23 with the row order above, with the same figures):

| check | result |
|---|---|
| DRC (main and maximal rules, density and antennas aside) | 0 errors |
| LVS (Magic extraction, netgen) | match, 96 devices and 11 ports |
| ota_idd, supply current (`benches/ota_dc.sp`, extracted) | 234.2 µA tt, 231.4 ss_hot, 219.7 ss_cold, 236.8 ff_cold; 219.7 to 249.6 µA over the four corners each at 1.08 and 1.32 V and at -20 and 85 °C (worst ff at 1.32 V and 85 °C); limit 285 |

Wiring capacitance of the extracted OTA before the replica bias and the larger CMFB capacitors
(`signoff extract signoff/vn_ota.toml`, sum of each
net's capacitors; 1016 fF in all): INP and INN 18.5 fF each, OUTP and OUTN 40.5 fF each,
FOLDP 66.0 fF and FOLDN 64.8 fF, TAIL 30.8 fF, CMFB 76.9 fF, PB 81.0 fF. Between the two nets
of a pair the couplings to any third net differ by less than 0.05 fF for INP/INN, OUTP/OUTN and
the PMOS-cascode gates; the fold nodes differ by 2.1 fF to VSS and 1.4 fF to TAIL, and SNKP
takes 0.5 fF from the inverted phase PHAB where SNKN takes none.

The row order above replaced one (2026-12-22) that put the NMOS-cascode boost's two halves two
rows apart, the CMFB's switches in the NMOS-cascode and folding rows and its refresh capacitors
beside the level-shift resistors, and gave each spine a place of its own over the whole cell.
There SHP ran 63 µm beside the refresh capacitor's bottom plate B1P, and AN1 54 µm between CMFB
and IBG. Wiring capacitance, sum of each net's capacitors in the netlist of `signoff extract
signoff/vn_ota.toml`, P side (the N side's sums are within 0.01 fF, the fold nodes' within
1.2 fF), in fF, before and after (2026-12-23):

| net | all, before | all, after | to VSS, before | to VSS, after | largest couplings before | largest couplings after |
|---|---|---|---|---|---|---|
| SHP | 25.5 | 7.7 | 7.8 | 3.6 | B1P 10.9, T1P 1.7 | VDDA 0.8, FOLDP 0.8, IBG 0.8, CMFB 0.6 |
| FOLDP | 61.3 | 43.7 | 9.7 | 7.1 | SNKP 10.1, VDDA 7.7, TAIL 5.9, OUTP 5.4, GPP 4.6 | VDDA 8.4, CMFB 5.8, TAIL 5.6, VBREF 4.1, OUTP 3.1 |
| GPP | 18.0 | 7.7 | 2.0 | 2.6 | FOLDP 4.6, IBG 3.7, VDDA 1.6, NBC 1.4 | VDDA 2.4, FOLDP 1.0 |
| GNP | 14.5 | 5.3 | 2.1 | 1.9 | PBC 3.2, SNKP 2.9, OUTP 1.5 | SNKP 1.3 |
| AP1 | 18.2 | 6.1 | 2.5 | 1.3 | B2P 3.6, PHAB 3.6, VDDA 2.5 | VDDA 3.7 |
| AN1 | 27.0 | 6.9 | 3.8 | 4.8 | CMFB 9.4, IBG 9.4 | (none above 1 fF) |
| SRCP1 | 2.9 | 3.1 | 1.2 | 1.6 | AP1 1.1 | (none above 1 fF) |
| SRCN1 | 3.7 | 3.0 | 0.2 | 0.3 | VDDA 1.1 | VDDA 1.1 |

No net of the list couples more than 0.1 fF to a refresh net or a phase any more (13.5 fF for
SHP before, 7.5 fF for AP1). The whole cell carries 787 fF of wiring, 1276 fF before; CMFB 69
fF (109), OUTP 43 fF (47), VBREF 75 fF (63), PBC 43 fF (30). OUTP and OUTN now differ by up to
1.0 fF in their couplings to the unpaired bias nets of the middle (PBCD).

`benches/ota_dc.sp` (extracted, phases static, RST holding the CMFB node at VBREF, a bench
servo nulling the differential output and holding the common mode at 0.55 V) gives an offset of
0.000 mV at every corner, as it must with capacitance-only extraction of a symmetric cell; the
common-mode servo supplies -1.3 µA at tt and 18.3 µA at ss_cold, the distance between VBREF
and the sink gate that the outputs need. Over 30 mismatch samples at tt (a scratch
configuration with a stretch row on offset_mv, samples = 30, extracted) the offset has a sigma
of 1.72 mV (-3.6 to 4.8 mV) and the current a sigma of 12.3 µA (233 to 279 µA).

The OTA in its path, tt, `signoff sim signoff/vouch_notch.toml BENCH --corner tt`, with
vn_capbank and vn_sc still schematics, and vn_ota as drawn before the row order above:

| figure | schematic (`--schematic`) | extracted vn_ota |
|---|---|---|
| ota_step settle_ns | 84.39 | 78.03 |
| ota_step step_v, V | 0.3859 | 0.3864 |
| ota_step ota_ua | 262.3 | 262.5 |
| ota_ac pm_deg (worst of 4 cases) | 56.58 | not run (below) |
| ota_ac cmfb_pm_deg | 82.65 | not run |

ota_ac cannot simulate the drawn OTA: it builds path A's OTA from vn_ota_core and vn_ota_cmfb
to put its probes between the core and the CMFB, and the extracted vn_ota is one flat cell
(doc/failures.md). Until it can, `signoff/vouch_notch.toml` gives vn_ota no layout key, and the
modulator's benches simulate the OTA's schematic; the figures above come from a working copy
that had the key. In a scratch copy of the bench with the differential probe moved to the
OTA's inputs and the common-mode probe between the CMFB node and the sink gates (cut in a copy
of the extracted netlist and in the schematic alike), the worst differential margin is 56.58°
on the schematic, equal to the bench's, and 56.70° extracted (the drawing before the row order
above), with the crossover down from 223 to 190 MHz (active, code 55); the worst margin of the
CMFB loop cut at the sink gates is 88.40° on the schematic and 87.32° extracted.

## vn_sc

![vn_sc, drawn](vn_sc_layout.png)

The drawn switches of one path, 101.0 µm by 130.0 µm (13130 µm², 124 MOSFETs, the two dither
capacitors, the four bootstrap capacitors and their eight 3 µm node capacitors); the picture comes from
`$PYTHON_EXE layout/picture.py build/gds/vn_sc.gds doc/vn_sc_layout.png 320` after
`make layout` (layout only, no simulation).

### Floorplan

Rows from the bottom, the OTA's side, to the top, the bank's side:

1. the logic NMOS: the dither capacitors XCDP and XCDN outside, the dither selects, the
   self-test NMOS and the DAC's steering NMOS mirrored, and in the middle the phase and select
   inverters' NMOS on shared sources, XMQN, XMDCN and the de-chop NMOS;
2. the logic PMOS on one VDDD well, in the same order;
3. the input chain's NMOS: TEST select, sampler, the chopper's two gates of a side on one
   diffusion, the join of BI2, BI1's reset and BI2's TEST hold;
4. the input chain's PMOS, each on a well of its own tied to its quiet side (INP, UP, VP, BI1P
   and their partners), every well with its tap;
5. to 7. the band of the four bootstrapped beta switches (below);
8. the NMOS of BD's reset and of OUT's reset to VCM;
9. their PMOS on one VCM well across the middle, with BI1's resets, for both sides;
10. next to the bank's pins, the top-plate switches on a VDDD well: the integrator reset XpR
    (1 µm, X to VREFP), the C_D top switches on one diffusion, and XpTX and XpTV of 24 µm in six
    fingers each, XT to X nearest the axis.

The P side of every pair is on the left and the N side is its mirror image, so the two sides
have the same wiring (P and N wiring capacitances agree to 0.01 fF, except on BI1). Wide
switches are split into 4 µm fingers with W kept. We draw a PMOS well group in
`layout/vn_sc.py` (a well tap and its PMOS under one NWell, pSD over each run of PMOS but never
over the tap, NW.b1 of PWell to the next group), because a row of `layout/rows.py` has one
NWell and thirteen of vn_sc's well nets differ from VDDD. The bank's nets and VREFP leave on the
top edge (Metal3), the pins, the other path's outputs, the references, VCM, the phases and the
selects on the bottom edge; VDDD and VSS are pinned on their spines. The tracks are packed.

### The bootstrapped beta switches

The four vn_boot instances stand in four columns across the band, XbBOP and XbBVP on the left
(BB to the other path's output outside, BB to VCM inside), XbBVN and XbBON their mirror images
on the right. A column holds one instance and nothing else: its 14 µm by 14 µm cap_cmim XCB at
the bottom of the band, above it the PMOS, above those the NMOS. A `Group` of `layout/vn_sc.py`
centres each instance's devices in the capacitor's width, 15.2 µm, so the three rows of a
column line up. Inner nets take the instance's name (XbBOP_G, XbBOP_T, ...).

- PMOS row: XMt and XMg on a well of their own tied by its own tap to T, the capacitor's top
  plate, never to VDDD; XMp on a small VDDD well beside it, NW.b1 apart.
- NMOS row: a substrate tap, the main switch XMs (12 µm in three fingers for BB to the other
  path, 6 µm in two for BB to VCM), then XMa, XMk, XMd and the cascode XMc on one 1 µm
  diffusion (A, G, K, OFF, VSS, OFF, C, VDDD, G), and XMq.
- The capacitor's top plate T leaves upward into the channel under the PMOS, so T spans one
  row; G spans the PMOS and NMOS rows of its column.

G and T swing by VDDD each slot. They lie two rows (the resets) and the top row's height below
the nearest X, XT or XD track, and X, XT and XD have no wire below the top row, so the
extraction finds no capacitance at all between them and any inner node of a bootstrap
circuit. The reset switch to VREFP no longer joins X to OUT, so the 0.99 fF from X to OUT of
the transmission-gate reset, and XD's 0.76 fF to OUT and 0.51 fF to BB, are gone.

Wiring capacitance of the inner nodes (`signoff extract signoff/vn_sc.toml`, sum of each net's
capacitors, P side; the N side is equal): G 10.5 fF (to the other path) and 15.4 fF (to VCM),
T 7.6 fF and 11.2 fF, against the 0.29 pF of XCB. The largest couplings of G are to A (3.1 fF
for XbBOP, where A's track runs beside G's; G follows A, so it costs no boost), to K (3.3 fF),
and for XbBVP to PHA (3.9 fF), whose edges come while that G is held low. The two inner T
nodes couple 1.0 fF to each other.

### Results

From `signoff run -j 2 signoff/vn_sc.toml` on the GDS of `make layout`:

| check | result |
|---|---|
| DRC (main and maximal rules, density and antennas aside) | 0 errors |
| LVS (Magic extraction, netgen) | match |
| sc_switch_tau (row, at most 6.3 ns) | 1.06 ns tt, 2.50 ss_hot, 6.10 ss_cold, 0.85 ff_cold: met |
| fault sampler_well_on_vddd | caught by LVS (the sampler wells on VDDD leave UP and UN unmatched) |

`benches/sc_switch.sp` drives vn_sc alone at its pins: VDDD through 1 Ω, the references and
VCM through 50 Ω, X through 10 Ω at 0.80 V, the other path's outputs and the input pins
through 10 Ω, path A's phases as in ota_step through 50 Ω with 0.2 ns edges, four pulses
each over eight slots. Each plate carries the bank's capacitor for it: 97u on XT, 89u on BB
(code 55), 8u on XD and BD, 2u and 6u on BI1 and BI2. The time constant of each switch is read
on its plate between the instants where the residual falls to 20% and to 5% of its step.
Slots 1 and 2 measure every switch with the other path's outputs and the pins at VCM ± 0.1 V;
since the bootstrapped gate rides on the signal, slots 3, 5 and 7 take BB on to the other
path's output at 0.80 and 0.30 V (both sides, both ends) and at VCM ± 0.05 V, and slots 4 and
6 take BB back to VCM from both ends. Extracted, in ns, worst side:

| corner | XT to X | XD to X | BB to OTH | BI to VCM | BD to reference | row (worst) | resets (worst) | input sampling |
|---|---|---|---|---|---|---|---|---|
| tt | 1.06 | 0.49 | 0.42 | 0.96 | 1.00 | 1.06 | 1.72 (XT to VREFP) | 1.24 |
| ss_hot | 1.27 | 0.62 | 0.60 | 2.50 | 1.19 | 2.50 | 3.90 (BD to VCM) | 2.55 |
| ss_cold | 1.34 | 0.65 | 0.58 | 6.10 | 1.21 | 6.10 | 10.42 (BD to VCM) | 4.73 |
| ff_cold | 0.85 | 0.41 | 0.33 | 0.46 | 0.81 | 0.85 | 1.58 (XT to VREFP) | 0.61 |

The bootstrapped beta switches at each level of BB, in ns (worst side where both sides reach it), with the on-resistance that the time constant gives on 89u:

| corner | XbBO to 0.30 V | 0.45 | 0.50 | 0.60 | 0.65 | 0.80 V | XbBO, worst | XbBV from 0.30 | from 0.45 | from 0.65 | from 0.80 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.372 | 0.385 | 0.390 | 0.399 | 0.404 | 0.420 | 0.420 ns, 92 Ω | 0.597 | 0.680 | 0.752 | 0.841 |
| ss_hot | 0.524 | 0.546 | 0.553 | 0.569 | 0.578 | 0.605 | 0.605 ns, 133 Ω | 0.882 | 1.005 | 1.143 | 1.265 |
| ss_cold | 0.486 | 0.511 | 0.520 | 0.539 | 0.548 | 0.580 | 0.580 ns, 128 Ω | 0.804 | 0.940 | 1.106 | 1.244 |
| ff_cold | 0.301 | 0.310 | 0.313 | 0.319 | 0.322 | 0.332 | 0.332 ns, 73 Ω | 0.475 | 0.535 | 0.558 | 0.626 |

The row's worst switch is BI1's reset to VCM at ss_cold (the 2/4 µm gate XtI1V, with BI2's 6u
behind the join): 6.10 ns on the N side, 3% under the limit, where BI1N carries 27.8 fF of
wiring against BI1P's 24.3 fF (the chopper's shared diffusion is not its own mirror image).
The bootstrapped switch to the other path's output reads 0.49 to 0.58 ns over 0.30 to 0.80 V
at ss_cold, slowest at the top of the swing, where XMs's threshold rises with its source: 128
Ω, against 869 Ω for the 12u/36u transmission gate it replaces; BB's reset to VCM from either
end of the swing is 1.24 ns at most there (7.90 ns before). The top-plate switches read 213 Ω
(XpTX) at tt and 270 Ω at ss_cold, as before. The XT reset reads slower than XT to X because
both sides' 4.9 pF share VREFP's 50 Ω source in the bench.

The row's limit: the OTA has 90 ns to settle to 0.05%, so the loop's slowest mode may be at
most 90/ln(2000) = 11.8 ns; a switch of time constant t in series with that mode delays the
settling by 11.8 ns × ln(11.8/(11.8 - t)), and a tenth of the window, 9 ns, allows t up to
6.3 ns. Every reset has a whole slot.

The OTA's step in its path with the extracted bank, comparator and vn_sc and the OTA's
schematic, `signoff sim signoff/vouch_notch.toml ota_step --corner tt` and `--corner ss_cold`
(ota_settle: at most 90 ns):

| figure | tt | ss_cold |
|---|---|---|
| settle_ns | 98.60 | 109.92 |
| slot_end_err_mv | -0.027 | -0.069 |
| step_v, V | 0.3888 | 0.5018 |
| ota_ua | 262.3 | 224.7 |

With the transmission-gate beta switches and the reset from X to OUT, the same bench read
130.7 ns and -0.222 mV at tt (extracted switches) and 781.2 ns at ss_cold (schematic
switches), where the slot ended 45.7 mV short: X now leaves reset at the top plates' VREFP
level, and BB follows the other path's output through 128 Ω instead of 869 Ω. settle_ns is
the last instant outside ±0.2 mV of the held value, so the remaining 9 to 20 ns over the row
are a slow tail; the slot-end error is the steadier reading.

### Open

- The pins at the top edge do not follow the bank's order (X and OUT, XT and BB, XD and BD,
  BI1, BI2 outward from the axis); the path cell will route between them.
- The cell grew from 45.0 µm by 97.4 µm to 62.6 µm by 128.9 µm with the four bootstrap
  columns, then to 101.0 µm by 130.0 µm when each column took the 3 µm node capacitors of
  its P and C beside its capacitor (doc/failures.md): the columns set the band's width. The bank above is 488 µm wide, so the width costs nothing
  in the path; the height does.

## One path's drawn leaves

![one path's drawn leaves, placed](vn_path_placement.png)

A placement of the drawn leaves of one path, not a path cell: no wire joins them yet. The bank
is on top with its pins on its bottom edge, vn_sc below it with its bank pins facing them, the
OTA below vn_sc with its outputs at its top edge, and the comparator beside the OTA's outputs,
10 µm apart. The picture comes from `$PYTHON_EXE layout/picture.py --path build/gds
doc/vn_path_placement.png 700` after `make layout` (layout only, no simulation).
