# Crossed corners

The locked corners (`signoff/corners.toml`) tie slow devices to the low supply and the wcs
passives, and fast devices to the high supply, the cold end and the bcs passives. The
specification's ranges (1.08 to 1.32 V, -20 to 85 °C) allow other crossings, and the kit has
skewed MOS corners (`mos_sf`: slow NMOS, fast PMOS; `mos_fs`: the reverse) in
`cornerMOSlv.lib`. Each block's shortest bench was run once at the crossings below. These runs
are outside CI and judge nothing in sign-off; they show where a block would move off its row
if a die met such a crossing. The rows that miss here are listed in `signoff/pending` under the
keys that start with `crossed_`.

## How the runs were made

On 2026-12-22, at commit 13ff7aa (bootstrapped β switches, reset at VREFP, the OTA's replica
bias), from the project's root after `make layout`, each command one ngspice thread, several
commands side by side. Each configuration is a scratch copy of the project's own, whose
`include` points at a corners file holding tt and the crossings; the copy of
`signoff/vouch_notch.toml` includes a copy of the limits file with every row kept (its rows
that name the four locked corners name tt instead, so that the file validates without them).
Nothing else is changed: the same decks, cells, layouts and `[spice]` options. `CROSS/` below
stands for the folder of those copies and `ALL` for tt and the fourteen crossings.

| bench | command | netlists | row judged |
|---|---|---|---|
| comp | `signoff sim CROSS/vn_comp.toml comp --corner ALL -j 1` | comparator extracted | comp_decision (vn_comp.toml) |
| capbank | `signoff sim CROSS/vn_capbank.toml capbank --corner ALL -j 1` | bank extracted | capbank_beta (vn_capbank.toml) |
| sc_switch | `signoff sim CROSS/vn_sc.toml sc_switch --corner ALL -j 1` | switches extracted | sc_switch_tau (vn_sc.toml) |
| ota_dc | `signoff sim CROSS/vn_ota.toml ota_dc --corner ALL -j 1` | OTA extracted | ota_idd (vn_ota.toml) |
| ota_gain | `signoff sim CROSS/vouch_notch.toml ota_gain --corner ALL -j 1` | OTA schematic | ota_gain_swing (no limit) |
| ota_ac | `signoff sim CROSS/vouch_notch.toml ota_ac --corner ALL -j 1` | OTA schematic; switches, bank and comparator extracted | ota_pm, cmfb_pm |
| ota_step | `signoff sim CROSS/vouch_notch.toml ota_step --corner ALL -j 1` | as ota_ac | ota_settle |
| cm_recover | `signoff sim CROSS/vouch_notch.toml cm_recover --corner C -j 1` | as ota_ac | cm_recover |
| startup | `signoff sim CROSS/vouch_notch.toml startup --corner ALL -j 1` | phase generator schematic | startup_order |

cm_recover ran in four commands, each with its own `--out` folder, over parts of `ALL`; its
figures below are read from each run's `run.log`. The same benches at the locked corners, for
comparison, are from `signoff sim signoff/vn_ota.toml ota_dc --corner tt,ss_hot,ss_cold,ff_cold
-j 1` and `signoff sim signoff/vouch_notch.toml ota_gain ota_ac --corner tt,ss_hot,ss_cold,ff_cold
-j 1` on the same commit, and from `signoff/pending` and the README for the others. The
operating points quoted under the OTA's findings come from the ota_dc deck as signoff wrote it
with `--schematic`, with zero-volt sources in each branch from VDDA, run by ngspice alone.

## Crossings

| crossing | MOS | VDDA = VDDD | temperature | res, cap, hbt |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 °C | bcs |
| ff_hot_high | ff | 1.32 V | 85 °C | bcs |
| ss_cold_high | ss | 1.32 V | -20 °C | wcs |
| ss_hot_bcs | ss | 1.08 V | 85 °C | bcs (ss_hot with the passives crossed) |
| ss_cold_bcs | ss | 1.08 V | -20 °C | bcs (ss_cold with the passives crossed) |
| ff_cold_wcs | ff | 1.32 V | -20 °C | wcs (ff_cold with the passives crossed) |
| sf_low_hot, sf_low_cold | sf | 1.08 V | 85, -20 °C | typical |
| sf_high_hot, sf_high_cold | sf | 1.32 V | 85, -20 °C | typical |
| fs_low_hot, fs_low_cold | fs | 1.08 V | 85, -20 °C | typical |
| fs_high_hot, fs_high_cold | fs | 1.32 V | 85, -20 °C | typical |

The scratch corners file holds them as `[[corner]]` entries of this form, with
`params = {vddd = ...}` equal to `vdd` (the typical-passive crossings have no res, cap or hbt
key):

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

A figure in **bold** misses its row. tt is the same bench at the typical corner in the same
command.

### Comparator (comp, extracted)

Row comp_decision: CK rising to Q and QB settled at 1 mV, at most 2500 ps. The dither, offset
and hysteresis have no row; they are printed for the model.

| corner | tdec_ps (≤ 2500) | dither_mv | offset_mv | hysteresis_mv |
|---|---|---|---|---|
| tt | 1005.1 met | 28.93 | 4.19 | 0.22 |
| ff_hot_low | 924.5 met | 20.51 | 4.93 | 0.23 |
| ff_hot_high | 680.6 met | 21.94 | 4.10 | 0.19 |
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

The comparator holds no kit resistor or capacitor, so ss_hot_bcs, ss_cold_bcs and ff_cold_wcs
repeat ss_hot, ss_cold and ff_cold.

### Capacitor bank (capbank, extracted)

Row capbank_beta: worst charge-ratio error over codes 0, 32 and 55, at most 150 ppm.

| corner | beta_err_ppm (≤ 150) | c_f_ff | cx_par_ff |
|---|---|---|---|
| tt | 40.8 met | 2101.9 | 331.1 |
| ff_hot_low | 29.3 met | 1897.6 | 331.1 |
| ff_hot_high | 35.3 met | 1897.6 | 331.1 |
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

### Switches (sc_switch, extracted)

Row sc_switch_tau: worst time constant of a switch in the charge path with the bank's
capacitor on its plate, at most 6.3 ns.

| corner | tau_ns (≤ 6.3) |
|---|---|
| tt | 1.06 met |
| ff_hot_low | 0.78 met |
| ff_hot_high | 0.85 met |
| ss_cold_high | 1.58 met |
| ss_hot_bcs | 2.51 met |
| ss_cold_bcs | 6.12 met |
| ff_cold_wcs | 0.85 met |
| sf_low_hot | 1.19 met |
| sf_low_cold | 1.85 met |
| sf_high_hot | 0.97 met |
| sf_high_cold | 0.99 met |
| fs_low_hot | 1.36 met |
| fs_low_cold | 2.48 met |
| fs_high_hot | 1.26 met |
| fs_high_cold | 1.33 met |

ss_cold_bcs gives the 6.12 ns of ss_cold, the locked corners' worst (`signoff sim
signoff/vn_sc.toml sc_switch --corner ss_cold -j 1`, same commit): the switches' only kit
capacitors sit in the bootstrap circuits and do not set the worst time constant.

### OTA supply current (ota_dc, extracted)

Row ota_idd: supply current of one OTA, phases static, outputs servoed to 0.55 V, at most
285 µA. `cm_servo_ua` is the current that the bench's servo puts into the outputs (negative:
it takes current out).

| corner | idd_ua (≤ 285) | cm_servo_ua |
|---|---|---|
| tt | 256.6 met | -5.6 |
| ff_hot_low | **287.6** missed | -4.1 |
| ff_hot_high | **311.6** missed | -5.3 |
| ss_cold_high | 239.9 met | 2.1 |
| ss_hot_bcs | 256.7 met | 5.3 |
| ss_cold_bcs | 220.4 met | 8.8 |
| ff_cold_wcs | 272.4 met | -3.8 |
| sf_low_hot | 256.6 met | -6.5 |
| sf_low_cold | 227.7 met | 3.8 |
| sf_high_hot | 278.8 met | -6.9 |
| sf_high_cold | 254.9 met | 0.9 |
| fs_low_hot | 262.1 met | -9.1 |
| fs_low_cold | 236.3 met | -1.7 |
| fs_high_hot | **285.6** missed | -10.0 |
| fs_high_cold | 264.3 met | -3.6 |

Locked corners, same bench and commit: 256.65 µA at tt, 238.15 at ss_hot, 211.89 at ss_cold,
282.11 at ff_cold.

### OTA gain over the swing (ota_gain, schematic)

Row ota_gain_swing: no limit; the lowest small-signal gain over the output swing, printed for
the model. `gain_db_mid` is the gain at zero differential output.

| corner | gain_db_mid | gain_db_min |
|---|---|---|
| tt | 74.2 | 70.2 |
| ff_hot_low | 53.6 | 47.0 |
| ff_hot_high | 58.4 | 56.6 |
| ss_cold_high | 80.2 | 74.0 |
| ss_hot_bcs | 51.3 | 47.1 |
| ss_cold_bcs | 68.0 | 62.5 |
| ff_cold_wcs | 79.6 | 72.1 |
| sf_low_hot | 63.5 | 55.8 |
| sf_low_cold | 76.3 | 70.6 |
| sf_high_hot | 66.4 | 63.3 |
| sf_high_cold | 77.5 | 73.4 |
| fs_low_hot | 57.7 | 48.0 |
| fs_low_cold | 77.0 | 69.4 |
| fs_high_hot | 63.1 | 61.1 |
| fs_high_cold | 79.5 | 73.5 |

Locked corners, same bench and commit: 74.2 / 70.2 dB at tt, 68.1 / 55.9 at ss_hot, 76.6 /
72.0 at ff_cold; at ss_cold the bench stops with "argument out of range for db" (listed as
ota_headroom).

### OTA loops in the path (ota_ac)

Rows ota_pm (at least 60°) and cmfb_pm (at least 45°): worst of the four cases (A active or
correcting, codes 0 and 55). The loop gain at 10 kHz has no row; it shows the OTA's DC gain.
The bench linearises at the DC operating point, where a bootstrapped β switch cannot hold its
boosted gate (`signoff/pending`, ota_pm).

| corner | pm_deg (≥ 60) | worst case | cmfb_pm_deg (≥ 45) | worst case | lowest loop gain at 10 kHz, dB |
|---|---|---|---|---|---|
| tt | 86.5 met | active, code 0 | 87.0 met | active, code 0 | 61.5 |
| ff_hot_low | 80.9 met | active, code 0 | 85.7 met | active, code 0 | 41.9 |
| ff_hot_high | 83.4 met | active, code 0 | 85.7 met | active, code 0 | 46.9 |
| ss_cold_high | 78.7 met | correcting, code 55 | 89.7 met | active, code 0 | 64.9 |
| ss_hot_bcs | 77.9 met | active, code 0 | 84.0 met | active, code 0 | 41.1 |
| ss_cold_bcs | **40.9** missed | correcting, code 0 | 70.1 met | active, code 55 | 61.1 |
| ff_cold_wcs | 92.5 met | active, code 0 | 89.3 met | active, code 0 | 64.9 |
| sf_low_hot | 80.6 met | active, code 0 | 85.6 met | active, code 0 | 53.2 |
| sf_low_cold | **58.9** missed | correcting, code 0 | 84.2 met | active, code 0 | 63.4 |
| sf_high_hot | 84.6 met | active, code 0 | 86.4 met | active, code 0 | 56.0 |
| sf_high_cold | 87.0 met | active, code 0 | 87.6 met | active, code 0 | 64.3 |
| fs_low_hot | 95.7 met | active, code 0 | 91.3 met | active, code 0 | 46.4 |
| fs_low_cold | **56.7** missed | correcting, code 0 | 83.5 met | active, code 0 | 66.2 |
| fs_high_hot | 85.8 met | active, code 0 | 87.6 met | active, code 0 | 52.1 |
| fs_high_cold | 88.8 met | active, code 0 | 88.7 met | active, code 0 | 65.4 |

Locked corners, same bench and commit: pm_deg 86.5° at tt, 74.9° at ss_hot, **49.3°** at
ss_cold (correcting, code 0), 88.0° at ff_cold; cmfb_pm_deg 73.8° to 87.1°.

### OTA step in the path (ota_step)

Row ota_settle: 0.4 V step within 0.05% of its held value, at most 90 ns. `ota_ua` is the
OTA's mean current in the path with the phases running (no row).

| corner | settle_ns (≤ 90) | slot_end_err_mv | step_v | ota_ua |
|---|---|---|---|---|
| tt | **100.2** missed | -0.032 | 0.389 | 263.1 |
| ff_hot_low | **113.9** missed | -0.099 | 0.385 | 292.2 |
| ff_hot_high | **107.3** missed | -0.061 | 0.389 | 316.5 |
| ss_cold_high | **99.2** missed | -0.030 | 0.378 | 248.2 |
| ss_hot_bcs | **133.2** missed | -0.346 | 0.376 | 262.9 |
| ss_cold_bcs | 83.8 met | -0.011 | 0.398 | 227.7 |
| ff_cold_wcs | 88.7 met | -0.010 | 0.392 | 279.2 |
| sf_low_hot | **117.4** missed | -0.130 | 0.390 | 262.4 |
| sf_low_cold | 86.3 met | -0.013 | 0.387 | 234.9 |
| sf_high_hot | **115.0** missed | -0.109 | 0.392 | 285.1 |
| sf_high_cold | 86.0 met | -0.007 | 0.390 | 262.9 |
| fs_low_hot | **125.9** missed | -0.230 | 0.385 | 267.1 |
| fs_low_cold | 89.0 met | -0.010 | 0.371 | 242.7 |
| fs_high_hot | **119.9** missed | -0.158 | 0.390 | 291.1 |
| fs_high_cold | 89.4 met | -0.010 | 0.385 | 271.4 |

Locked corners (`signoff/pending`): 100.1 ns at tt, 131.7 at ss_hot, 99.0 at ss_cold, 77.8 at
ff_cold.

### Common-mode recovery (cm_recover)

Row cm_recover: slots until both OTAs' output common modes stay within 10 mV of VCM, at most 4
(32 if never); worst of the CMFB node and the outputs started at either rail.

| corner | cm_recover_slots (≤ 4) | cm_settle_slots | worst start | largest settled CM error, mV |
|---|---|---|---|---|
| tt | **6** missed | 6 | CMFB node low, outputs high | +2.7 |
| ff_hot_low | **5** missed | 5 | CMFB node low, outputs high | -4.8 |
| ff_hot_high | **5** missed | 5 | CMFB node low, outputs high | -3.8 |
| ss_cold_high | 3 met | 3 | CMFB node high, outputs low | -2.2 |
| ss_hot_bcs | **32** missed | 5 | CMFB node low, outputs high | -15.4 |
| ss_cold_bcs | **8** missed | 6 | CMFB node high, outputs low | -7.7 |
| ff_cold_wcs | **6** missed | 6 | CMFB node low, outputs high | +0.7 |
| sf_low_hot | **6** missed | 5 | CMFB node low, outputs high | +1.9 |
| sf_low_cold | 3 met | 3 | CMFB node low, outputs low | -3.3 |
| sf_high_hot | **6** missed | 6 | CMFB node low, outputs high | +0.8 |
| sf_high_cold | 3 met | 3 | CMFB node low, outputs low | -2.1 |
| fs_low_hot | **6** missed | 6 | CMFB node low, outputs high | +4.3 |
| fs_low_cold | **5** missed | 5 | CMFB node high, outputs low | +1.8 |
| fs_high_hot | **6** missed | 6 | CMFB node low, outputs high | +3.8 |
| fs_high_cold | 3 met | 3 | CMFB node low, outputs low | +1.7 |

Locked corners (`signoff/pending`): 6, 7, 5 and 5 slots, settled within 6.6 mV of VCM.

### Phase generator start-up (startup, schematic)

Row startup_order: slots after reset in which path A does not lead, over 12 release cases, at
most 0. `ck_to_dac_ns` is the time from the comparator clock to the DAC phase, the budget
against which the comparator's decision is sized.

| corner | order_errors (≤ 0) | overlaps | gap_min_ns | ck_lag_ns | ck_to_dac_ns | idd_ua |
|---|---|---|---|---|---|---|
| tt | 0 met | 0 | 1.68 | 0.49 | 4.72 | 8.49 |
| ff_hot_low | 0 met | 0 | 1.41 | 0.41 | 3.96 | 7.45 |
| ff_hot_high | 0 met | 0 | 1.24 | 0.34 | 3.50 | 9.87 |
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

## What failed and why

- **ota_idd** misses at ff_hot_high (311.6 µA), ff_hot_low (287.6 µA) and fs_high_hot
  (285.6 µA) against 285 µA, extracted; the locked corners' worst is 282.1 µA at ff_cold. With
  the phases running (ota_step's `ota_ua`, no row) the OTA draws 316.5 µA at ff_hot_high. Cause,
  from operating points of the schematic OTA in the ota_dc fixture (311.1 µA there at
  ff_hot_high, 256.5 µA at tt): the two folding PMOS devices XM3 and XM4 carry 235.7 µA against
  193.5 µA at tt. Their reference branch, XN1 copying the IBIAS diode XN0, carries 5.55 µA
  against 4.95 µA: its drain sits at PB, which follows VDDA (0.75 V at tt, 0.93 V at
  ff_hot_high), while XN0's drain is at its own gate. And the top mirror copies it 42.5 times
  against 39.1 at tt: its reference device XP1 has 90 mV source-drain against the folding
  devices' 132 mV (117 mV against 155 mV at tt), because its drain is held at VREFP by the
  cascode XP2, and the drop across XR4 (rhigh) that sets VREFP falls from 120 mV to 91 mV with
  the bcs resistors. The boost amplifiers' branches add about 8 µA more.
- **ota_pm** misses at the cold crossings at 1.08 V: 40.9° at ss_cold_bcs, 56.7° at fs_low_cold
  and 58.9° at sf_low_cold, each in the correcting slot at code 0, the case where the locked
  ss_cold reads 49.3° (crossover 93.8 MHz at ss_cold_bcs, 104.1 MHz at ss_cold). The bench
  linearises at the DC operating point, where the bootstrapped β switches are nearly off, so
  these are not the loop's margins in a slot; at ss_cold the miss is also the OTA's
  (`signoff/pending`, ota_pm). cmfb_pm holds everywhere (70.1° worst, ss_cold_bcs).
- **ota_settle** misses at every hot crossing (107.3 ns at ff_hot_high to 133.2 ns at
  ss_hot_bcs) and at ss_cold_high (99.2 ns), as at tt, ss_hot and ss_cold; the locked worst is
  131.7 ns at ss_hot. The other cold crossings meet 90 ns (83.8 ns at ss_cold_bcs to 89.4 ns at
  fs_high_cold). The cause stands in `signoff/pending` (ota_settle); the crossings add that
  the hot corners are the worst, led by the bcs passives at ss.
- **cm_recover** misses at ten of the fourteen crossings, as at the locked corners (5 to 7
  slots); ss_cold_high, sf_low_cold, sf_high_cold and fs_high_cold meet it with 3 slots. At
  ss_hot_bcs the common mode settles within 5 slots but 15.4 mV below VCM, so it never enters
  the 10 mV window; at ss_cold_bcs it settles 7.7 mV below VCM and enters the window after 8
  slots. At both the ota_dc servo puts current into the outputs with the sinks at the replica
  level (5.3 µA at ss_hot_bcs, 8.8 µA at ss_cold_bcs): the replica bias does not balance the
  output branches with the bcs resistors, and the sampled CMFB leaves the offset that moves the
  sinks' gates by the difference. Not traced further.
- **OTA gain over the swing** (no row; it enters the model's notch): lowest 47.0 dB at
  ff_hot_low, 47.1 dB at ss_hot_bcs and 48.0 dB at fs_low_hot, against 55.9 dB at ss_hot; at
  zero output 51.3 dB at ss_hot_bcs against 68.1 dB at ss_hot. Cause, from the same operating
  points: the folding PMOS devices' source-drain voltage and the sinks' drain-source voltage
  are set by currents times rhigh (XR4 for VREFP, XR6 for VREFN), which spreads about 25%
  between the passive corners. At ss_hot the folding devices have 155 mV and the sinks 145 mV;
  at ss_hot_bcs 95 mV and 107 mV, at ff_hot_low 117 mV and 115 mV.
- Met at every crossing: comp_decision (worst 1837.1 ps at ss_cold_bcs, equal to ss_cold),
  capbank_beta (worst 42.8 ppm at ff_cold_wcs), sc_switch_tau (worst 6.12 ns at ss_cold_bcs,
  equal to ss_cold), startup_order (no order error and no overlap; the shortest gap 1.24 ns at
  ff_hot_high) and cmfb_pm. The comparator keeps at least 2.8 ns between its decision and the
  DAC phase (ff_hot_high: 0.68 ns against 3.50 ns). No row judges the comparator's dither or
  offset: the dither step is smallest at ff_hot_low, 20.5 mV (about ±FS/5.7 at the input,
  against ±FS/4 at tt), and the offset largest at fs_low_hot, 5.31 mV.

## Changes proposed, not yet made or run

- OTA bias: give XN1 a cascode, so that its drain-source voltage is XN0's at every supply;
  hold XP1 at the folding devices' source-drain voltage, and draw XR1, XR2, XR4, XR5 and XR6 in
  rppd (about ±10% between wcs and bcs) in place of rhigh, with nominal drops that leave the
  folding devices and the sinks their saturation voltage at bcs and 85 °C; then size the OTA's
  current against ff_hot_high, or add ff at 1.32 V and 85 °C to the corners the OTA is sized
  at.
- Keep ff_hot_high, ss_hot_bcs and ss_cold_bcs among the scratch crossings of every OTA change:
  they are where the current, the gain, the phase margin and the common mode are closest to
  their limits.
