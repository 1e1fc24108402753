# Layout of the leaves

We draw each leaf of one path with a short gdstk script under `layout/`; the path cell will
place them. So far vn_comp and vn_ota are drawn; vn_sc and vn_capbank follow on the same
primitives.

| file | contents |
|---|---|
| `layout/kit.py` | the kit's layers and rules, and the primitives |
| `layout/rows.py` | rows of devices mirrored about the cell's axis, wired through Metal2 channels |
| `layout/vn_comp.py` | the comparator's rows |
| `layout/vn_ota.py` | the OTA's rows |
| `layout/build.py` | writes `build/gds/{cell}.gds` for every drawn leaf |
| `layout/picture.py` | a PNG of a drawn leaf in the kit's colours |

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

| item | arguments | in its row |
|---|---|---|
| `Device` | kind, w (per finger), l, nets | a MOSFET, as `mosfet` draws it |
| `Tap` | kind, net | a tap as tall as the row |
| `Resistor` | w, l, nets (bottom, top) | a straight rhigh, 0.3 µm clear of its neighbours on each side; its heads leave down and up |
| `Capacitor` | w, l, nets (top, bottom) | a cap_cmim whose Metal5 plate fills the item's width; the bottom plate reaches a Metal1 to Metal5 stack below the MIM, the top plate runs up on TopMetal1 over the MIM's edge to a stack above it |

A row's centre may be a list of items, drawn as given and not mirrored: the devices that have
no partner. No spine crosses a capacitor's stack: a spine that would is moved to the next free
place. A port may be given an edge (bottom or top): its spine runs on to that edge of the cell
and its pin is drawn there. With `pack`, a track takes the lowest level of its channel where it
clears the tracks already there, and a pair whose two tracks clear each other shares one level;
vn_comp does not use it (see doc/failures.md, "Systematic offset from the drawn wiring").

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

## vn_ota

![vn_ota](vn_ota_layout.png)

The drawn OTA, 39.7 µm by 143.5 µm (5693 µm²); the picture comes from
`$PYTHON_EXE layout/picture.py build/gds/vn_ota.gds doc/vn_ota_layout.png 260` after
`make layout` ($PYTHON_EXE is the Python with the klayout module). Rows from the bottom:

1. the tail XM0, eight fingers on the axis, with the CMFB sinks XM9 and XM10 mirrored beside it;
2. the first row of the input pair, one diffusion of ten fingers: five of XM2 (INN, FOLDP) left
   and five of XM1 right, sharing TAIL in the middle; an all-VSS dummy and a substrate tap at
   each end;
3. the second row of the pair, crossed, so each device's centroid is the centre of the pair;
4. the NMOS cascodes XM7 and XM8 next to the axis, their boost loads, the NMOS of the CMFB
   transmission gates and the bottom-plate switches outside; the phase inverters' NMOS and the
   common-mode hold XH1 in the middle;
5. the NMOS of the PMOS-cascode boost (tail, pair, level-shift sink) mirrored, the bias NMOS in
   the middle;
6. the PMOS cascodes XM5 and XM6 next to the axis, the PMOS-cascode boost loads and the
   NMOS-cascode boost pairs and tails outside; the bias cascodes in the middle;
7. the folding PMOS XM3 and XM4, twelve fingers each, mirrored, with the CMFB gates' PMOS
   outside; the bias PMOS, a well tap and the inverters' PMOS in the middle;
8. the level-shift resistors XR1 and XR2 and the refresh capacitors mirrored, the reference
   resistors XR4, XR5 and XR6 in the middle;
9. the level-shift bypasses XC1 and XC2 outside and the sense capacitors XCS1 and XCS2 inside.

The OUTP side is on the left and the OUTN side its mirror image. INP, INN and IBIAS have their
pins at the bottom edge; OUTP, OUTN, VCM, PHA, PHC and RST at the top edge, where the CMFB sits;
VDDA and VSS are pinned on their spines. Every PMOS row has well taps at both ends and in the
middle; every NMOS row has substrate taps at both ends. The tracks are packed (`pack`).

XR5 (23.7 µm) is drawn as two halves of 11.85 µm in series, so that it fits the row of the
other resistors; LVS merges them, and the extracted netlist keeps two resistors, whose extra
heads add about 0.3 kΩ (0.4%) to its 90 kΩ. Every other device has the schematic's W, L and
finger count.

### vn_ota results

`signoff run -j 2 signoff/vn_ota.toml` on the GDS of `make layout`:

| check | result |
|---|---|
| DRC (main and maximal rules, density and antennas aside) | 0 errors |
| LVS (Magic extraction, netgen) | match, 99 devices and 51 nets after merging |
| ota_idd, supply current (`benches/ota_dc.sp`, extracted) | 255.9 µA tt, 237.5 ss_hot, 217.2 ss_cold, 280.7 ff_cold; limit 285 |

Wiring capacitance of the extracted OTA (`signoff extract signoff/vn_ota.toml`, sum of each
net's capacitors; 1016 fF in all): INP and INN 18.5 fF each, OUTP and OUTN 40.5 fF each,
FOLDP 66.0 fF and FOLDN 64.8 fF, TAIL 30.8 fF, CMFB 76.9 fF, PB 81.0 fF. Between the two nets
of a pair the couplings to any third net differ by less than 0.05 fF for INP/INN, OUTP/OUTN and
the PMOS-cascode gates; the fold nodes differ by 2.1 fF to VSS and 1.4 fF to TAIL, and SNKP
takes 0.5 fF from the inverted phase PHAB where SNKN takes none.

`benches/ota_dc.sp` (extracted, phases static, RST holding the CMFB node at VBREF, a bench
servo nulling the differential output and holding the common mode at 0.55 V) gives an offset of
0.000 mV at every corner, as it must with capacitance-only extraction of a symmetric cell; the
common-mode servo supplies -1.3 µA at tt and 18.3 µA at ss_cold, the distance between VBREF
and the sink gate that the outputs need. Over 30 mismatch samples at tt (a scratch
configuration with a stretch row on offset_mv, samples = 30, extracted) the offset has a sigma
of 1.72 mV (-3.6 to 4.8 mV) and the current a sigma of 12.3 µA (233 to 279 µA).

The OTA in its path, tt, `signoff sim signoff/vouch_notch.toml BENCH --corner tt`, with
vn_capbank and vn_sc still schematics:

| figure | schematic (`--schematic`) | extracted vn_ota |
|---|---|---|
| ota_step settle_ns | 84.39 | 78.03 |
| ota_step step_v, V | 0.3859 | 0.3864 |
| ota_step ota_ua | 262.3 | 262.5 |
| ota_ac pm_deg (worst of 4 cases) | 56.58 | not run (below) |
| ota_ac cmfb_pm_deg | 82.65 | not run |

ota_ac cannot simulate the drawn OTA: it builds path A's OTA from vn_ota_core and vn_ota_cmfb
to put its probes between the core and the CMFB, and the extracted vn_ota is one flat cell
(doc/failures.md). In a scratch copy of the bench with the differential probe moved to the
OTA's inputs and the common-mode probe between the CMFB node and the sink gates (cut in a copy
of the extracted netlist and in the schematic alike), the worst differential margin is 56.58°
on the schematic, equal to the bench's, and 56.70° extracted, with the crossover down from 223
to 190 MHz (active, code 55); the worst margin of the CMFB loop cut at the sink gates is 88.40°
on the schematic and 87.32° extracted.
