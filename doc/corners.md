# Crossed corners

The locked corners (`signoff/corners.toml`) tie slow devices to the low supply and the wcs
passives, and fast devices to the high supply, the cold end and the bcs passives. The
specification's ranges (1.08 to 1.32 V, -20 to 85 °C) allow other crossings, and the kit has
skewed MOS corners (`mos_sf`: slow NMOS, fast PMOS; `mos_fs`: the reverse) in
`cornerMOSlv.lib`. We ran each block's shortest bench once at the crossings below. These runs
are outside CI and judge nothing in sign-off; they show where a block would move off its row
if a die met such a crossing.

These runs predate the bootstrapped β switches, the reset at VREFP, the clear-bit keeper of
0.6/0.13 µm and the OTA's replica bias (all after a5f5824); the crossings are to be run again
on the circuit as it now stands.

## How the runs were made

On 2026-12-21, at commit a5f5824, from the project's root, one ngspice run at a time in each of
two streams. Each configuration is a scratch copy of the project's own, whose `include` points
at a corners file holding tt and the crossings; the copy of `signoff/vouch_notch.toml` includes
a copy of the limits file with every row kept (its rows that name the four locked corners name
tt instead, so that the file validates without them). Nothing else is changed: the same decks,
cells, layouts and `[spice]` options. `CROSS/` below stands for the folder of those copies.

| bench | command | netlists | row judged |
|---|---|---|---|
| comp | `signoff sim CROSS/vn_comp.toml comp --corner C -j 1` | comparator extracted | comp_decision (vn_comp.toml) |
| capbank | `signoff sim CROSS/vn_capbank.toml capbank --corner C -j 1` | bank extracted | capbank_beta (vn_capbank.toml) |
| ota_dc | `signoff sim CROSS/vn_ota.toml ota_dc --corner C -j 1` | OTA extracted | ota_idd (vn_ota.toml) |
| ota_ac, ota_step | `signoff sim CROSS/vouch_notch.toml ota_ac ota_step --corner C -j 1` | OTA and switches schematic, bank and comparator extracted | ota_pm, cmfb_pm, ota_settle |
| cm_recover | `signoff sim CROSS/vouch_notch.toml cm_recover --corner C -j 1` | as ota_ac | cm_recover |
| startup | `signoff sim CROSS/vouch_notch.toml startup --corner C -j 1` | phase generator schematic | startup_order |

At ff_hot_low the comparator ran through `CROSS/vouch_notch.toml` (the same deck and the same
extracted comparator), and ota_ac, ota_step and cm_recover in one command. The skewed corners'
ota_dc ran in one command with all six corners in `--corner`.
The operating points quoted under the OTA's findings come from the ota_dc deck as signoff
wrote it for the crossing, with the OTA's schematic in place of its extracted netlist and a
print of the bias nodes, run by ngspice alone.

## Crossings

| crossing | MOS | VDDA = VDDD | temperature | res, cap, hbt |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 °C | bcs |
| ff_hot_high | ff | 1.32 V | 85 °C | bcs (ota_dc, ota_ac and ota_step only) |
| ss_cold_high | ss | 1.32 V | -20 °C | wcs |
| ss_hot_bcs | ss | 1.08 V | 85 °C | bcs (ss_hot with the passives crossed) |
| ss_cold_bcs | ss | 1.08 V | -20 °C | bcs (ss_cold with the passives crossed) |
| ff_cold_wcs | ff | 1.32 V | -20 °C | wcs (ff_cold with the passives crossed) |
| sf_low_hot, sf_low_cold | sf | 1.08 V | 85, -20 °C | typical |
| sf_high_hot, sf_high_cold | sf | 1.32 V | 85, -20 °C | typical |
| fs_low_hot, fs_low_cold | fs | 1.08 V | 85, -20 °C | typical |
| fs_high_hot, fs_high_cold | fs | 1.32 V | 85, -20 °C | typical |

The scratch corners file holds them as `[[corner]]` entries of this form, with
`params = {vddd = ...}` equal to `vdd`:

```toml
[[corner]]
name = "ss_hot_bcs"
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.08}
```

## Results

A figure in **bold** misses its row; "not run" marks a crossing the time did not reach.

### Comparator (comp, extracted)

Row comp_decision: CK rising to Q and QB settled at 1 mV, at most 2500 ps. The dither, offset
and hysteresis have no row; they are printed for the model.

| crossing | tdec_ps (≤ 2500) | dither_mv | offset_mv | hysteresis_mv |
|---|---|---|---|---|
| ff_hot_low | 924.5 met | 20.51 | 4.93 | 0.23 |
| ff_hot_high | not run |  |  |  |
| ss_cold_high | 1159.1 met | 39.93 | 3.33 | 0.15 |
| ss_hot_bcs | 1594.9 met | 27.37 | 4.85 | 0.25 |
| ss_cold_bcs | 1837.1 met | 41.31 | 3.98 | 0.18 |
| ff_cold_wcs | 667.1 met | 29.97 | 3.50 | 0.18 |
| sf_low_hot | 1211.5 met | 24.98 | 4.76 | 0.21 |
| sf_low_cold | 1325.6 met | 37.24 | 3.96 | 0.15 |
| sf_high_hot | 888.4 met | 25.91 | 3.89 | 0.18 |
| sf_high_cold | 906.9 met | 36.66 | 3.32 | 0.13 |
| fs_low_hot | 1213.5 met | 22.13 | 5.31 | 0.32 |
| fs_low_cold | 1264.5 met | 32.39 | 4.52 | 0.26 |
| fs_high_hot | 867.5 met | 23.32 | 4.28 | 0.25 |
| fs_high_cold | 850.6 met | 32.19 | 3.72 | 0.21 |

Locked corners, same bench (README): decision 667 to 1837 ps, dither 27.4 to 41.3 mV, offset
3.5 to 4.85 mV. The comparator holds no kit resistor or capacitor, so the passives' crossings
repeat the locked corners' figures exactly (ss_hot_bcs equals ss_hot, ss_cold_bcs ss_cold,
ff_cold_wcs ff_cold).

### Capacitor bank (capbank, extracted)

Row capbank_beta: worst charge-ratio error over codes 0, 32 and 55, at most 150 ppm.

| crossing | beta_err_ppm (≤ 150) | c_f_ff | cx_par_ff |
|---|---|---|---|
| ff_hot_low | 29.3 met | 1897.6 | 331.1 |
| ff_hot_high | not run |  |  |
| ss_cold_high | 40.9 met | 2306.3 | 331.1 |
| ss_hot_bcs | 36.2 met | 1897.6 | 331.1 |
| ss_cold_bcs | 35.8 met | 1896.8 | 331.1 |
| ff_cold_wcs | 42.8 met | 2306.3 | 331.1 |
| sf_low_hot | 38.0 met | 2102.3 | 331.1 |
| sf_low_cold | 39.4 met | 2101.6 | 331.1 |
| sf_high_hot | 40.6 met | 2102.3 | 331.1 |
| sf_high_cold | 40.5 met | 2101.6 | 331.1 |
| fs_low_hot | 40.0 met | 2102.3 | 331.1 |
| fs_low_cold | 40.5 met | 2101.6 | 331.1 |
| fs_high_hot | 39.2 met | 2102.3 | 331.1 |
| fs_high_cold | 38.4 met | 2101.6 | 331.1 |

The same bench at the locked corners on this commit (`signoff sim signoff/vn_capbank.toml
capbank --corner tt,ss_cold,ff_cold -j 1`): 40.8 ppm at tt, 40.8 at ss_cold, 34.4 at ff_cold.

### OTA supply current (ota_dc, extracted)

Row ota_idd: supply current of one OTA, phases static, outputs servoed to 0.55 V, at most
285 µA. `cm_servo_ua` is the current that the bench's servo puts into the outputs (negative:
it takes current out).

| crossing | idd_ua (≤ 285) | cm_servo_ua |
|---|---|---|
| ff_hot_low | 280.0 met | -18.1 |
| ff_hot_high | 302.3 **missed** | -28.1 |
| ss_cold_high | 244.3 met | 5.7 |
| ss_hot_bcs | 257.0 met | -13.3 |
| ss_cold_bcs | 228.4 met | 12.0 |
| ff_cold_wcs | 271.9 met | -3.4 |
| sf_low_hot | 254.0 met | -7.4 |
| sf_low_cold | 231.5 met | 13.0 |
| sf_high_hot | 275.5 met | -16.7 |
| sf_high_cold | 257.8 met | 1.0 |
| fs_low_hot | 259.0 met | -6.9 |
| fs_low_cold | 237.2 met | 12.8 |
| fs_high_hot | 281.5 met | -17.0 |
| fs_high_cold | 264.5 met | 0.1 |

The same bench at the locked corners on this commit (`signoff sim signoff/vn_ota.toml ota_dc
--corner tt,ss_hot,ss_cold,ff_cold -j 1`): 255.9 µA at tt, 237.5 at ss_hot, 217.2 at ss_cold,
280.7 at ff_cold.

### OTA loops in the path (ota_ac)

Rows ota_pm (at least 60°) and cmfb_pm (at least 45°): worst of the four cases (A active or
correcting, codes 0 and 55). The loop gain at 10 kHz has no row; it shows the OTA's DC gain.

| crossing | pm_deg (≥ 60) | worst case | cmfb_pm_deg (≥ 45) | worst case | lowest loop gain at 10 kHz, dB |
|---|---|---|---|---|---|
| ff_hot_low | 80.9 met | active, code 0 | 89.6 met | active, code 0 | 45.7 |
| ff_hot_high | 83.3 met | active, code 0 | 89.3 met | active, code 0 | 50.3 |
| ss_cold_high | 72.4 met | active, code 55 | 99.9 met | active, code 0 | 65.0 |
| ss_hot_bcs | 79.5 met | active, code 0 | 89.9 met | active, code 0 | 44.6 |
| ss_cold_bcs | 76.7 met | active, code 55 | 92.3 met | active, code 0 | 61.0 |
| ff_cold_wcs | 88.6 met | active, code 55 | 96.5 met | active, code 0 | 64.5 |
| sf_low_hot | 84.6 met | active, code 0 | 90.1 met | active, code 0 | 53.2 |
| sf_low_cold | 89.1 met | active, code 0 | 92.6 met | active, code 0 | 62.3 |
| sf_high_hot | 87.3 met | active, code 0 | 90.1 met | active, code 0 | 55.8 |
| sf_high_cold | 90.0 met | active, code 55 | 94.9 met | active, code 0 | 63.5 |
| fs_low_hot | 85.6 met | active, code 0 | 90.5 met | active, code 0 | 50.5 |
| fs_low_cold | 83.7 met | active, code 55 | 93.5 met | active, code 0 | 63.1 |
| fs_high_hot | 87.1 met | active, code 0 | 90.4 met | active, code 0 | 55.8 |
| fs_high_cold | 79.5 met | active, code 55 | 96.8 met | active, code 0 | 64.7 |

The same bench at two locked corners on this commit (`signoff sim signoff/vouch_notch.toml
ota_ac --corner tt,ss_hot -j 1`): pm_deg 94.2° at tt and 86.8° at ss_hot, cmfb_pm_deg 93.2°
and 91.5°, lowest loop gain at 10 kHz 60.9 dB at tt and 57.7 dB at ss_hot.

### OTA step in the path (ota_step)

Row ota_settle: 0.4 V step within 0.05% of its held value, at most 90 ns. `ota_ua` is the
OTA's mean current in the path with the phases running (no row).

| crossing | settle_ns (≤ 90) | slot_end_err_mv | step_v | ota_ua |
|---|---|---|---|---|
| ff_hot_low | 119.9 **missed** | -0.154 | 0.392 | 283.4 |
| ff_hot_high | 112.1 **missed** | -0.089 | 0.395 | 306.4 |
| ss_cold_high | 151.7 **missed** | -0.809 | 0.373 | 252.4 |
| ss_hot_bcs | 173.2 **missed** | -1.966 | 0.367 | 261.6 |
| ss_cold_bcs | 489.2 **missed** | -35.615 | 0.391 | 235.2 |
| ff_cold_wcs | 103.9 **missed** | -0.044 | 0.395 | 278.6 |
| sf_low_hot | 136.2 **missed** | -0.406 | 0.387 | 259.4 |
| sf_low_cold | 141.7 **missed** | -0.551 | 0.371 | 238.6 |
| sf_high_hot | 126.8 **missed** | -0.239 | 0.395 | 281.5 |
| sf_high_cold | 106.8 **missed** | -0.056 | 0.393 | 265.6 |
| fs_low_hot | 149.2 **missed** | -0.760 | 0.379 | 263.3 |
| fs_low_cold | 164.7 **missed** | -1.244 | 0.364 | 243.4 |
| fs_high_hot | 134.7 **missed** | -0.379 | 0.394 | 286.6 |
| fs_high_cold | 122.6 **missed** | -0.186 | 0.392 | 271.4 |

Locked corners (README): 111.9 ns (ff_cold) to 781.2 ns (ss_cold), all missed and pending.

### Common-mode recovery (cm_recover)

Row cm_recover: slots until both OTAs' output common modes stay within 10 mV of VCM, at most 4
(32 if never).

| crossing | cm_recover_slots (≤ 4) | cm_settle_slots | worst settled CM error, mV |
|---|---|---|---|
| ff_hot_low | 32 **missed** | 13 | +37.4 |
| ff_hot_high | not run |  |  |
| ss_cold_high | not run |  |  |
| ss_hot_bcs | 32 **missed** | 11 | +35.8 |
| ss_cold_bcs | not run |  |  |
| ff_cold_wcs | not run |  |  |
| sf_low_hot | not run |  |  |
| sf_low_cold | not run |  |  |
| sf_high_hot | not run |  |  |
| sf_high_cold | not run |  |  |
| fs_low_hot | not run |  |  |
| fs_low_cold | not run |  |  |
| fs_high_hot | not run |  |  |
| fs_high_cold | not run |  |  |

Locked corners (`signoff/pending`): never within 10 mV at tt; missed and pending.

### Phase generator start-up (startup, schematic)

Row startup_order: slots after reset in which path A does not lead, over 12 release cases, at
most 0. `ck_to_dac_ns` is the time from the comparator clock to the DAC phase, the budget
against which the comparator's decision is sized.

| crossing | order_errors (≤ 0) | overlaps | gap_min_ns | ck_lag_ns | ck_to_dac_ns | idd_ua |
|---|---|---|---|---|---|---|
| ff_hot_low | 0 met | 0 | 1.41 | 0.41 | 3.96 | 7.45 |
| ff_hot_high | not run |  |  |  |  |  |
| ss_cold_high | 0 met | 0 | 1.97 | 0.57 | 5.49 | 9.91 |
| ss_hot_bcs | 0 met | 0 | 1.61 | 0.54 | 4.97 | 6.83 |
| ss_cold_bcs | 0 met | 0 | 1.73 | 0.56 | 5.32 | 6.80 |
| ff_cold_wcs | 0 met | 0 | 1.69 | 0.47 | 4.83 | 10.86 |
| sf_low_hot | 0 met | 0 | 1.81 | 0.51 | 5.21 | 7.68 |
| sf_low_cold | 0 met | 0 | 1.92 | 0.53 | 5.51 | 7.47 |
| sf_high_hot | 0 met | 0 | 1.51 | 0.42 | 4.46 | 9.96 |
| sf_high_cold | 0 met | 0 | 1.51 | 0.42 | 4.49 | 9.45 |
| fs_low_hot | 0 met | 0 | 1.69 | 0.57 | 5.03 | 7.64 |
| fs_low_cold | 0 met | 0 | 1.77 | 0.59 | 5.33 | 7.48 |
| fs_high_hot | 0 met | 0 | 1.52 | 0.47 | 4.29 | 9.84 |
| fs_high_cold | 0 met | 0 | 1.55 | 0.47 | 4.32 | 9.41 |

Locked corners (README): path A first in every case, gaps 1.24 ns (ff_cold) to 2.81 ns
(ss_cold).

## What failed and why

- **ota_idd at ff_hot_high** (ff, 1.32 V, 85 °C, bcs; added to the list because no locked corner
  has the high supply hot): 302.3 µA against 285 µA (`signoff sim CROSS/vn_ota.toml ota_dc
  --corner ff_hot_high -j 1`, extracted). Every other crossing is met, the closest fs_high_hot
  with 281.5 µA, ff_hot_low with 280.0 µA and sf_high_hot with 275.5 µA; in the path with the
  phases running the schematic OTA draws 306.4 µA at ff_hot_high and 286.6 µA at fs_high_hot
  (ota_step's `ota_ua`, no row). A scratch operating point of the schematic OTA in the ota_dc
  fixture gives 301.5 µA at ff_hot_high and 289.5 µA with typical passives, so about 12 µA come
  from the bcs resistors and the rest from the high supply and the heat together (280.7 µA at
  ff_cold, 280.0 µA at ff_hot_low). At ff_hot_high the servo of the bench takes 28 µA out of the
  outputs: the top PMOS devices deliver more than the tail and the held sinks take, and that
  current is drawn from VDDA in operation too. We have not traced the supply dependence to one
  branch yet.
- **OTA gain at the hot corners with bcs passives** (no row of its own; it moves the notch
  through the model's gain parameter): the lowest loop gain at 10 kHz falls to 44.6 dB at
  ss_hot_bcs and 45.7 dB at ff_hot_low, against 57.7 dB at ss_hot and 60.9 dB at tt; the skewed
  hot corners with typical passives and ff_hot_high lie between (50.3 to 55.8 dB). The phase
  margins are met everywhere. Cause, from scratch operating points of the schematic OTA in the
  ota_dc fixture: the drain-source headroom of the folding PMOS devices (XM3, XM4) and of the
  sinks (XM9, XM10) is set by I·R of rhigh resistors (XR4 for VREFP, XR6 for VREFN, XR1 and XR2
  for the 0.25 V shifts), and rhigh spreads by ±25% between wcs and bcs (1700 and 1020 Ω/sq). At
  ss_hot the folding PMOS devices have 155 mV and the sinks 144 mV; at ss_hot_bcs 97 mV and 107
  mV, at ff_hot_low 106 mV and 116 mV, which leaves them little or no saturation margin at 85
  °C, and the gain falls with it.
- **ota_settle** misses at every crossing run (103.9 ns at ff_cold_wcs to 489.2 ns at
  ss_cold_bcs), as it does at every locked corner; its cause stands in `signoff/pending` (a tail
  of 50 to 75 ns, and X below its VREFP level after the bench's release at the slow corners).
  The crossings order as the locked corners do: slow and low supply worst.
- **cm_recover** misses at every crossing run: the common mode settles within 11 to 13 slots but
  stays 35.8 mV (ss_hot_bcs) and 37.4 mV (ff_hot_low) above VCM, against 18 mV at tt. Cause as
  in `signoff/pending`: with the sinks held at the replica level VBREF the output branches do
  not balance, and one refresh unit a slot leaves the rest to the SC loop. The ota_dc servo
  shows the same imbalance with the sinks held at VBREF: it takes 28 µA out of the outputs at
  ff_hot_high and puts 18 µA in at ss_cold.
- Met at every crossing run: comp_decision (worst 1837 ps at ss_cold_bcs, which equals ss_cold),
  capbank_beta (worst 42.8 ppm), startup_order (no order error and no overlap; the shortest gap
  1.41 ns at ff_hot_low), ota_pm (worst 72.4° at ss_cold_high) and cmfb_pm (worst 89.3° at
  ff_hot_high). The comparator keeps at least 3.0 ns between its decision and the DAC phase
  (ff_hot_low: 0.92 ns against 3.96 ns). No row judges the comparator's dither or offset: the
  dither step is the smallest at ff_hot_low, 20.5 mV (about ±FS/5.7 at the input, against ±FS/4
  at tt), and the offset the largest at fs_low_hot, 5.31 mV (3.5 to 4.85 mV at the locked
  corners).

## Changes we would make

- OTA bias: draw XR1, XR2, XR4, XR5 and XR6 in rppd (±10% between wcs and bcs) in place of
  rhigh, and set their nominal drops so that the folding PMOS devices and the sinks keep at
  least their saturation voltage at bcs and 85 °C; then size the OTA's current against
  ff_hot_high, or add ff at 1.32 V and 85 °C to the corners that the OTA is sized at.
- Keep ff_hot_high and ss_hot_bcs among the scratch crossings of every OTA change: they are the
  corners where the gain and the current limit are closest.