# Crossed corners

The locked corners (`signoff/corners.toml`) tie slow devices to the low supply and the wcs
passives, and fast devices to the high supply, the cold end and the bcs passives. The
specification's ranges (1.08 to 1.32 V, -20 to 85 °C) allow other crossings, and the kit has
skewed MOS corners (`mos_sf`: slow NMOS, fast PMOS; `mos_fs`: the reverse) in
`cornerMOSlv.lib`. Each block's shortest bench was run at the crossings below: a first round
on every block, and a second round on the OTA's benches after its bias was changed to mend what
the first round found (`doc/failures.md`, "Current, gain and common mode at the crossed
corners"). These runs are outside CI; they show where a block would move off its row if a die
met such a crossing. The rows that still miss here are listed in `signoff/pending` under the
keys that start with `crossed_`. One crossing is now a row in CI: ota_idd is judged at both
ends of the supply and temperature ranges at each locked corner (`signoff/vn_ota.toml`).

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

The second round (2026-12-22, on the circuit of this revision: the OTA bias with its reference
cascodes XN1C and XN2C, the copy of the level shift under VREFP and the rppd headroom
resistors) ran ota_dc, ota_gain, ota_ac, ota_step and cm_recover the same way, with the locked
corners added to the scratch corners file, so that one command gives both (`ALL` is then tt,
the fourteen crossings, ss_hot, ss_cold and ff_cold). The comparator, the bank, the switches and
the phase generator did not change, so their first-round figures stand. In the OTA's tables
below, the figures are the second round's and the last column is the first round's.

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
it takes current out). Second round; the last column is the first round's current.

| corner | idd_ua (≤ 285) | cm_servo_ua | idd_ua, first round |
|---|---|---|---|
| tt | 234.2 met | -1.2 | 256.6 |
| ff_hot_low | 245.0 met | -4.7 | **287.6** |
| ff_hot_high | 249.6 met | -5.7 | **311.6** |
| ss_cold_high | 224.7 met | 3.4 | 239.9 |
| ss_hot_bcs | 225.6 met | -1.6 | 256.7 |
| ss_cold_bcs | 213.0 met | 6.4 | 220.4 |
| ff_cold_wcs | 244.3 met | 0.8 | 272.4 |
| sf_low_hot | 234.1 met | -4.3 | 256.6 |
| sf_low_cold | 221.4 met | 4.3 | 227.7 |
| sf_high_hot | 238.3 met | -4.5 | 278.8 |
| sf_high_cold | 226.1 met | 4.6 | 254.9 |
| fs_low_hot | 242.3 met | -5.0 | 262.1 |
| fs_low_cold | 231.2 met | 1.8 | 236.3 |
| fs_high_hot | 247.5 met | -6.3 | **285.6** |
| fs_high_cold | 236.1 met | 2.0 | 264.3 |
| ss_hot | 231.4 met | -5.1 | 238.2 |
| ss_cold | 219.7 met | 3.0 | 211.9 |
| ff_cold | 236.8 met | 2.7 | 282.1 |

Since the second round, `signoff/vn_ota.toml` judges this row at 1.08 and 1.32 V and at -20
and 85 °C at each locked corner (`at`): 219.7 to 249.6 µA, worst ff at 1.32 V and 85 °C.
### OTA gain over the swing (ota_gain, schematic)

Row ota_gain_swing: no limit; the lowest small-signal gain over the output swing, printed for
the model. `gain_db_mid` is the gain at zero differential output. Second round; the last column
is the first round's (at ss_cold the first round's bench stopped with "argument out of range
for db", listed as ota_headroom).

| corner | gain_db_mid | gain_db_min | first round, mid / min |
|---|---|---|---|
| tt | 76.5 | 68.8 | 74.2 / 70.2 |
| ff_hot_low | 62.9 | 55.0 | 53.6 / 47.0 |
| ff_hot_high | 69.6 | 62.3 | 58.4 / 56.6 |
| ss_cold_high | 81.8 | 73.7 | 80.2 / 74.0 |
| ss_hot_bcs | 61.2 | 54.4 | 51.3 / 47.1 |
| ss_cold_bcs | 69.6 | 64.6 | 68.0 / 62.5 |
| ff_cold_wcs | 81.6 | 73.8 | 79.6 / 72.1 |
| sf_low_hot | 68.6 | 60.1 | 63.5 / 55.8 |
| sf_low_cold | 77.7 | 71.0 | 76.3 / 70.6 |
| sf_high_hot | 72.6 | 62.1 | 66.4 / 63.3 |
| sf_high_cold | 80.9 | 71.3 | 77.5 / 73.4 |
| fs_low_hot | 61.1 | 52.1 | 57.7 / 48.0 |
| fs_low_cold | 77.3 | 69.9 | 77.0 / 69.4 |
| fs_high_hot | 68.6 | 66.0 | 63.1 / 61.1 |
| fs_high_cold | 81.6 | 70.8 | 79.5 / 73.5 |
| ss_hot | 68.8 | 56.6 | 68.1 / 55.9 |
| ss_cold | error | error | error / error |
| ff_cold | 81.3 | 67.4 | 76.6 / 72.0 |
### OTA loops in the path (ota_ac)

Rows ota_pm (at least 60°) and cmfb_pm (at least 45°): worst of the four cases (A active or
correcting, codes 0 and 55). The loop gain at 10 kHz has no row; it shows the OTA's DC gain.
The bench linearises at the DC operating point, where a bootstrapped β switch cannot hold its
boosted gate (`signoff/pending`, ota_pm). Second round; the last column is the first round's
phase margin.

| corner | pm_deg (≥ 60) | worst case | cmfb_pm_deg (≥ 45) | worst case | lowest loop gain at 10 kHz, dB | pm_deg, first round |
|---|---|---|---|---|---|---|
| tt | 81.6 met | active, code 0 | 88.7 met | active, code 0 | 63.4 | 86.5 |
| ff_hot_low | 76.6 met | active, code 0 | 87.6 met | active, code 0 | 51.9 | 80.9 |
| ff_hot_high | 78.8 met | active, code 0 | 88.2 met | active, code 0 | 57.9 | 83.4 |
| ss_cold_high | **57.4** missed | active, code 55 | 82.9 met | active, code 55 | 67.4 | 78.7 |
| ss_hot_bcs | 74.6 met | active, code 0 | 86.7 met | active, code 0 | 51.7 | 77.9 |
| ss_cold_bcs | **39.4** missed | correcting, code 0 | 65.6 met | active, code 55 | 63.9 | **40.9** |
| ff_cold_wcs | 88.6 met | active, code 0 | 90.0 met | active, code 0 | 66.2 | 92.5 |
| sf_low_hot | 77.2 met | active, code 0 | 87.6 met | active, code 0 | 58.0 | 80.6 |
| sf_low_cold | **56.7** missed | correcting, code 0 | 85.9 met | active, code 0 | 64.6 | **58.9** |
| sf_high_hot | 79.3 met | active, code 0 | 88.7 met | active, code 0 | 61.3 | 84.6 |
| sf_high_cold | 81.0 met | active, code 0 | 89.5 met | active, code 0 | 66.6 | 87.0 |
| fs_low_hot | 95.1 met | active, code 0 | 93.6 met | active, code 0 | 49.4 | 95.7 |
| fs_low_cold | **54.8** missed | correcting, code 0 | 85.3 met | active, code 0 | 64.4 | **56.7** |
| fs_high_hot | 80.1 met | active, code 0 | 89.2 met | active, code 0 | 58.3 | 85.8 |
| fs_high_cold | 81.6 met | active, code 0 | 90.4 met | active, code 0 | 66.8 | 88.8 |
| ss_hot | 73.6 met | correcting, code 0 | 86.9 met | active, code 0 | 55.5 | 74.9 |
| ss_cold | **54.5** missed | correcting, code 0 | 76.4 met | correcting, code 0 | 65.6 | **49.3** |
| ff_cold | 79.9 met | active, code 0 | 89.5 met | active, code 0 | 66.5 | 88.0 |
### OTA step in the path (ota_step)

Row ota_settle: 0.4 V step within 0.05% of its held value, at most 90 ns. `ota_ua` is the
OTA's mean current in the path with the phases running (no row). Second round; the last column
is the first round's settling time.

| corner | settle_ns (≤ 90) | slot_end_err_mv | step_v | ota_ua | settle_ns, first round |
|---|---|---|---|---|---|
| tt | **97.4** missed | -0.024 | 0.389 | 247.0 | **100.2** |
| ff_hot_low | **104.4** missed | -0.047 | 0.391 | 254.0 | **113.9** |
| ff_hot_high | **100.5** missed | -0.034 | 0.392 | 258.7 | **107.3** |
| ss_cold_high | **98.2** missed | -0.025 | 0.380 | 241.7 | **99.2** |
| ss_hot_bcs | **118.8** missed | -0.143 | 0.381 | 236.2 | **133.2** |
| ss_cold_bcs | 82.6 met | -0.010 | 0.393 | 226.2 | 83.8 |
| ff_cold_wcs | 86.0 met | -0.007 | 0.392 | 259.5 | 88.7 |
| sf_low_hot | **112.8** missed | -0.095 | 0.391 | 245.7 | **117.4** |
| sf_low_cold | 84.3 met | -0.011 | 0.387 | 235.7 | 86.3 |
| sf_high_hot | **110.7** missed | -0.079 | 0.392 | 250.0 | **115.0** |
| sf_high_cold | 83.0 met | -0.003 | 0.391 | 240.9 | 86.0 |
| fs_low_hot | **120.8** missed | -0.164 | 0.386 | 253.0 | **125.9** |
| fs_low_cold | 87.2 met | -0.007 | 0.371 | 244.8 | 89.0 |
| fs_high_hot | **114.5** missed | -0.106 | 0.391 | 258.4 | **119.9** |
| fs_high_cold | 86.6 met | -0.006 | 0.386 | 250.2 | 89.4 |
| ss_hot | **128.3** missed | -0.260 | 0.380 | 244.6 | **131.7** |
| ss_cold | **103.4** missed | -0.047 | 0.410 | 236.1 | **99.0** |
| ff_cold | 73.3 met | -0.002 | 0.392 | 248.7 | 77.8 |
### Common-mode recovery (cm_recover)

Row cm_recover: slots until both OTAs' output common modes stay within 10 mV of VCM, at most 4
(32 if never); worst of the CMFB node and the outputs started at either rail. Second round;
the last column is the first round's.

| corner | cm_recover_slots (≤ 4) | cm_settle_slots | worst start | largest settled CM error, mV | cm_recover_slots, first round |
|---|---|---|---|---|---|
| tt | **7** missed | 7 | CMFB node low, outputs high | -1.3 | **6** |
| ff_hot_low | **6** missed | 6 | CMFB node low, outputs high | +0.8 | **5** |
| ff_hot_high | **8** missed | 8 | CMFB node low, outputs high | +3.2 | **5** |
| ss_cold_high | 3 met | 3 | CMFB node low, outputs low | -1.7 | 3 |
| ss_hot_bcs | **6** missed | 7 | CMFB node low, outputs high | -3.2 | **32** |
| ss_cold_bcs | **7** missed | 6 | CMFB node high, outputs low | -3.7 | **8** |
| ff_cold_wcs | **6** missed | 6 | CMFB node low, outputs high | -2.5 | **6** |
| sf_low_hot | **6** missed | 6 | CMFB node low, outputs high | +1.9 | **6** |
| sf_low_cold | 3 met | 3 | CMFB node low, outputs low | -2.8 | 3 |
| sf_high_hot | **8** missed | 8 | CMFB node low, outputs high | +2.3 | **6** |
| sf_high_cold | **3 of three starts**; CMFB node low, outputs high: operating point failed | 3 | CMFB node low, outputs low | -3.8 | 3 |
| fs_low_hot | **6** missed | 6 | CMFB node low, outputs high | +1.1 | **6** |
| fs_low_cold | 3 met | 3 | CMFB node low, outputs low | -1.7 | **5** |
| fs_high_hot | **8** missed | 8 | CMFB node low, outputs high | +3.5 | **6** |
| fs_high_cold | 3 met | 3 | CMFB node low, outputs low | -2.6 | 3 |
| ss_hot | **7** missed | 7 | CMFB node low, outputs high | +3.6 | **7** |
| ss_cold | **5** missed | 5 | CMFB node high, outputs low | +0.9 | **5** |
| ff_cold | **7** missed | 7 | CMFB node low, outputs high | -3.9 | **5** |

At sf_high_cold the start with the CMFB node low and the outputs high stops in its transient
operating point ("timestep too small"), and `signoff sim` voids the run ("not measured"); the
deck's own worst over the other three starts reads 3 slots, which is not the row's figure.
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

### First round (13ff7aa)

- **ota_idd** missed at ff_hot_high (311.6 µA), ff_hot_low (287.6 µA) and fs_high_hot
  (285.6 µA) against 285 µA, extracted; the locked corners' worst was 282.1 µA at ff_cold.
  Cause, from operating points of the schematic OTA in the ota_dc fixture (311.1 µA there at
  ff_hot_high, 256.5 µA at tt): the two folding PMOS devices XM3 and XM4 carried 235.7 µA
  against 193.5 µA at tt. Their reference branch, XN1 copying the IBIAS diode XN0, carried
  5.55 µA against 4.95 µA: its drain sat at PB, which follows VDDA (0.75 V at tt, 0.93 V at
  ff_hot_high), while XN0's drain is at its own gate. And the top mirror copied it 42.5 times
  against 39.1 at tt: its reference device XP1 had 90 mV source-drain against the folding
  devices' 132 mV (117 mV against 155 mV at tt), because its drain was held at VREFP by the
  cascode XP2, and the drop across XR4 (rhigh) that set VREFP fell from 120 mV to 91 mV with
  the bcs resistors.
- **OTA gain over the swing** (no row; it enters the model's notch): lowest 47.0 dB at
  ff_hot_low, 47.1 dB at ss_hot_bcs and 48.0 dB at fs_low_hot, against 55.9 dB at ss_hot. The
  folding devices' source-drain voltage and the sinks' drain-source voltage were set by
  currents times rhigh, which spreads about 25% between the passive corners: 95 mV and 107 mV
  at ss_hot_bcs against 155 mV and 145 mV at ss_hot.
- **cm_recover**: at ss_hot_bcs the common mode settled 15.4 mV below VCM and never entered
  the 10 mV window; the ota_dc servo put 5.3 µA into the outputs there with the sinks at the
  replica level.
- **ota_pm** and **ota_settle** missed as at the locked corners (40.9° at ss_cold_bcs; 133.2 ns
  at ss_hot_bcs).
- Met at every crossing: comp_decision (worst 1837.1 ps at ss_cold_bcs, equal to ss_cold),
  capbank_beta (worst 42.8 ppm at ff_cold_wcs), sc_switch_tau (worst 6.12 ns at ss_cold_bcs,
  equal to ss_cold), startup_order (no order error and no overlap; the shortest gap 1.24 ns at
  ff_hot_high) and cmfb_pm. The comparator keeps at least 2.8 ns between its decision and the
  DAC phase (ff_hot_high: 0.68 ns against 3.50 ns). No row judges the comparator's dither or
  offset: the dither step is smallest at ff_hot_low, 20.5 mV (about ±FS/5.7 at the input,
  against ±FS/4 at tt), and the offset largest at fs_low_hot, 5.31 mV.

### The change

The OTA's bias (`spice/vn_ota.spice`, `doc/failures.md`): XN1 and XN2 have cascodes gated
from the IBIAS pin, which XRB lifts 0.18 V above the diode; XR5 and XN3 copy the level shift
below VREFP, so XP1 sits at the folding devices' source-drain voltage (within 2 to 10 mV at
every corner and crossing) and that voltage is XR4's drop; XR4 and XR6 are rppd. The locked
corners were not changed; ota_idd is now judged at 1.08 and 1.32 V and at -20 and 85 °C at each
of them (`signoff/vn_ota.toml`), which holds ff at 1.32 V and 85 °C with bcs passives.

### Second round (this revision)

- **ota_idd** holds everywhere: 213.0 µA (ss_cold_bcs) to 249.6 µA (ff_hot_high), extracted;
  the spread from the lowest to the highest is 17% against 47%.
- **OTA gain over the swing**: at the hot crossings at 1.08 V the lowest gain rose to 55.0 dB
  (ff), 54.4 dB (ss with bcs passives) and 52.1 dB (fs), against 56.6 dB at ss_hot; the
  folding devices have 0.13 to 0.17 V and the sinks 0.11 to 0.15 V at every corner and
  crossing. At ss_cold the bench still stops ("argument out of range for db"): the transfer
  folds near an edge of the swing, as on the earlier bias. At tt the lowest gain fell from
  70.2 to 68.8 dB and at ff_cold from 72.0 to 67.4 dB.
- **cm_recover**: the settled common mode lies within 3.9 mV of VCM at every corner and
  crossing (15.4 mV off at ss_hot_bcs before), and ss_hot_bcs now recovers in 6 slots instead
  of never. The slot count misses at nine crossings and at the four locked corners, and grew by
  one to three slots at tt (7), ff_cold (7), ff_hot_high (8), sf_high_hot and fs_high_hot (8),
  always from the start with the CMFB node low and the outputs high. At sf_high_cold that start
  stops in its operating point, so the crossing is not measured.
- **ota_pm** misses at the cold crossings at 1.08 V as before (39.4° at ss_cold_bcs, 54.8° at
  fs_low_cold, 56.7° at sf_low_cold, correcting slot, code 0) and now also at ss_cold_high,
  57.4° (active slot, code 55, crossover 136 MHz; 78.7° on the earlier bias); at the locked
  ss_cold it rose from 49.3° to 54.5°. The bench's doubt stands (`signoff/pending`, ota_pm).
  cmfb_pm holds everywhere (65.6° worst, ss_cold_bcs).
- **ota_settle** misses at every hot crossing (100.5 ns at ff_hot_high to 120.8 ns at
  fs_low_hot, from 107.3 to 133.2 ns) and at ss_cold_high (98.2 ns), as at tt, ss_hot and
  ss_cold (97.4, 128.3 and 103.4 ns); the other cold crossings meet 90 ns.

## Changes proposed, not yet made or run

- A replica of the output branches that follows temperature: the ota_dc servo current still
  runs from -6.3 µA hot to +6.4 µA cold, and the sampled CMFB turns it into the common-mode
  offset.
- The OTA's gain, speed and swing at 1.08 V (settling, phase margin, the fold at ss_cold):
  these are the OTA's own, as at the locked corners, and wait for its redesign.
- Keep ff_hot_high, ss_hot_bcs, ss_cold_bcs and ss_cold_high among the scratch crossings of
  every OTA change: they are where the current, the gain, the phase margin and the common mode
  are closest to their limits.
