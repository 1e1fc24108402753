# vouch-notch datasheet

vouch-notch is a tunable band-pass sigma-delta modulator for the impedance channel of a
wearable bioimpedance chip, on IHP SG13G2 with 1.2 V sg13_lv devices. It samples at
fs = 8 MHz and gives a one-bit stream whose noise notch sits at the excitation tone, set by a
6-bit code from fs/32 (code 55) to fs/5 (code 0). The band is 4 kHz wide (OSR 1000) and full
scale is 0.6 V differential peak.

The loop is the two-path polyphase form of the band-pass NTF 1 - βz⁻¹ + z⁻² (Feng et al.,
"Polyphase decomposition for tunable band-pass sigma-delta A/D converters", Sections IV and V).
Two chopped switched-capacitor integrators run interleaved at 4 MHz, and one cross-coupled
capacitor sets β = (26 + code)/41, the only tuning coefficient. The signal transfer is one
clock of delay at every code. The IP is delivered as the analog macro `vouch_notch` and the
logic block `vn_logic`, which clamps the code, drives the comparators' dither, merges the two
paths' bits into DOUT and runs the production self-test.

Every figure below says whether it comes from the model, the schematic or an extracted layout,
and names the run that made it. "Extracted" leaves are vn_comp, vn_capbank and vn_sc; the OTA
and the phase generator are simulated as schematics in the modulator's benches.

## Pins

| pin | block | direction | function |
|---|---|---|---|
| VDDA | macro | supply | OTAs and their bias, 1.08 to 1.32 V |
| VDDD | macro | supply | comparators, phases, switch drivers; equal to VDDA |
| VSS | both | ground | |
| INP, INN | macro | input | differential input, common mode VCM, full scale ±0.3 V a side |
| VREFP, VREFN | macro | input | references, 0.85 V and 0.25 V (FS = VREFP - VREFN) |
| VCM | macro | input | 0.55 V, common mode of the input and of the OTA outputs |
| IBIAS | macro | input | 10 µA into the IP; the pin stands at 0.35 to 0.60 V over the corners (0.48 V at tt) |
| CLK | both | input | 8 MHz clock; a slot starts at its rising edge |
| RSTN | both | input | reset, low active; released away from a rising CLK edge |
| CODE_IN[5:0] | logic | input | notch code; 56 to 63 act as 55 |
| CODE[5:0] | logic to macro | | the clamped code |
| TEST | both | input | high: self-test; the input pins are not sampled |
| CHOP | logic to macro | | self-test reference chopper, MSB of the phase accumulator |
| DITHA, DITHB | logic to macro | | comparator dither of each path, from a 15-bit LFSR |
| DOUTA, DOUTB | macro to logic | | each path's bit, de-chopped, held for two slots |
| DOUT | logic | output | the bit stream at fs, DOUT = 1 for +1 |
| PASS, DONE, MAG[12:0] | logic | output | self-test verdict, end flag and magnitude count |

## Operation

After RSTN rises, the second rising CLK edge starts slot 0, in which path A integrates first;
the logic leaves reset at the same edge. A bit y(n) appears on DOUT two slots after slot n. The
notch of code c lies at fs/(2π)·acos(β(c)/2):

| code | 0 | 8 | 16 | 24 | 32 | 40 | 48 | 54 | 55 |
|---|---|---|---|---|---|---|---|---|---|
| β | 0.634 | 0.829 | 1.024 | 1.220 | 1.415 | 1.610 | 1.805 | 1.951 | 1.976 |
| notch, kHz | 1589.2 | 1455.6 | 1315.3 | 1165.1 | 999.6 | 808.9 | 567.1 | 281.8 | 199.1 |

Steps between codes are 14 kHz near fs/5 and 80 kHz near fs/32. The comparators carry a ±FS/4
dither (±29 mV at the comparator at tt), switched each slot by the LFSR; it is shaped by the
NTF like the quantisation error.

## Self-test

With TEST high, one quarter of each path's input capacitor samples VREFP/VREFN chopped by CHOP,
a ±FS/4 square wave at the code's own notch frequency from a 16-bit phase accumulator. The
logic skips 32 bits, correlates the next 2048 output bits with the signs of cos and sin of the
accumulator phase and gives MAG = |I| + |Q|; DONE rises 2085 slots after TEST is seen, and PASS
when MAG lies in the code's window. The windows come from the ideal loop (`vouch_notch/selftest.py`)
over path gain errors of ±2%, both slot parities, three LFSR states and two tone phases, each
widened by 10% of its mean (code 0: 398 to 638).

The count checks the input sampling, the DAC, the comparators and both paths' gain. It cannot
see β, because the signal transfer is a delay at every code: with one β bit flipped, 282 of 312
cases of the ideal loop stay inside the good window. The notch is held by design and by the
notch row, not by the self-test. In TEST the input pins must stay within the supply; the
chopper's wells (see the open items) make a pin 0.5 V below VREFP conduct.

The whole circuit with TEST high from reset at code 0 (the input at VCM, CHOP, DITHA and DITHB
from the RTL played through 50 Ω, CHOP after the falling CLK edge) ran 2090 slots at tt, and its
DOUTA and DOUTB went through the RTL: DONE in slot 2085, MAG = 474 in the window 398 to 638, so
PASS (the ideal loop predicts 478 for the same slots, and the Python correlator read 474 from
the same bits). From `make selftest` (`signoff sim signoff/vouch_notch.toml selftest --corner
tt`) on 2026-12-21, on the OTA bias before the change of 2026-12-22, not run again since:
3039 s on one thread, 833 Newton iterations a clock; transistors, extracted
bank, switches and comparator, the OTA and the phase generator as schematics. The other corners
were not run.

## Results

Each run is named by its command and date. The OTA's bias changed on 2026-12-22 (reference
cascodes, rppd headroom; `doc/failures.md`); a figure of 2026-12-21 is of the bias before it
and was not run again before this revision's `.ci/run`, and says so.

- Run M: `signoff sim signoff/vouch_notch.toml model --corner X --samples 10`, 2026-12-23:
  the model, with block runs on the extracted bank, switches and comparator and the OTA's
  schematic, plain and with 10 fixed-seed mismatch samples at each corner; the pair runs start
  the OTAs' refresh capacitors as a slot leaves them (`doc/failures.md`, supply coupling read
  from the pair runs' start).
- Run T: `signoff sim signoff/vouch_notch.toml tran --corner X`: the whole circuit, 628
  MOSFETs, extracted bank, switches and comparator, the OTA and the phase generator as
  schematics; from the `.ci/run` of 9d3aa42 (2026-12-22).
- Run B: the OTA's benches in their path (the same extracted and schematic leaves as run T),
  2026-12-22, from the scratch crossing configuration of `doc/corners.md`; the `.ci/run` of
  9d3aa42 gave the same figures, and the offset's mismatch samples and the start-up bench.
- Run L: `signoff sim signoff/vouch_notch.toml logic` and `... flow`, 2026-12-21.
- Run H: `signoff sim signoff/vn_loop.toml ota_loop --corner X`, 2026-12-23, the OTA as
  redrawn with its level-shift and boost wiring cut: the whole modulator with the extracted OTA,
  switches, bank and comparator, held in an A-active slot after 16 slots; each
  OTA's loops by double injection about that state, worst of the active and correcting OTA at
  codes 0 and 55 (`doc/design.md`, ota_loop).

| figure | limit | tt | ss_hot | ss_cold | ff_cold | source | run |
|---|---|---|---|---|---|---|---|
| SNDR, worst of 10 samples | ≥ 70 dB | 66.98 | 65.26 | 67.44 | 67.22 | model | M |
| SNDR, no mismatch | ≥ 70 dB | 69.27 | 67.25 | 70.16 | 69.62 | model | M |
| notch error, worst of 56 codes | ≤ 5 kHz | 2.77 | 10.78 | 2.78 | 1.24 | model, extracted ratios | M |
| supply spur, worst of 10 samples | ≤ -70 dBFS | -75.79 | -69.997 | -73.23 | -79.14 | model | M |
| supply spur, no mismatch | ≤ -70 dBFS | -84.30 | -74.81 | -79.53 | -85.58 | model | M |
| tone at fs/8, -6 dBFS in | -6.52 to -5.52 dBFS | -6.005 | -6.019 | -6.029 | -5.999 | transistors | T |
| agreement with the model | ≤ 0.5 dB | 0.021 | 0.031 | 0.011 | 0.019 | transistors and model | T |
| power | ≤ 0.8 mW (tt) | 0.615 | 0.546 | 0.528 | 0.684 | transistors | T |
| OTA settling, 0.4 V to 0.05% | ≤ 90 ns | 97.4 | 128.3 | 103.4 | 73.3 | schematic OTA, extracted switches and bank | B |
| OTA phase margin | ≥ 60° | 81.6 | 73.6 | 54.5 | 79.9 | schematic OTA (AC at the operating point) | B |
| CMFB phase margin | ≥ 45° | 88.7 | 86.9 | 76.4 | 89.5 | schematic OTA (AC at the operating point) | B |
| OTA loop margin in a held slot | ≥ 60° | 76.47 | 81.29 | 69.80 | 65.71 | drawn OTA, switches, bank and comparator | H |
| CMFB loop margin in a held slot | ≥ 45° | 92.56 | 90.40 | 83.74 | 92.93 | drawn OTA, switches, bank and comparator | H |
| OTA offset, worst of 10 samples | ≤ 5 mV | 1.34 | 1.51 | 1.55 | 1.21 | schematic OTA | B |
| slots to common mode | ≤ 4 | 7 | 7 | 5 | 7 | schematic OTA | B |
| start-up order errors | 0 | 0 | 0 | 0 | 0 | schematic phase generator | B |

The logic's bench finds no failed check and no unknown output after reset; the stock OpenROAD
flow routes it with no violation and a worst slack of 0.448 ns at the slow and 0.186 ns at the
fast corner, both hold, with the 5% derate (run L). The 78 dB SNDR and -85 dBFS spur stretch
rows are not met (best 70.16 dB and -85.58 dBFS in the plain runs of run M; the spur stretch
holds in the plain run at ff_cold only).

The SNDR is set by the OTA's sampled noise, an estimate: on the earlier bias, without noise the
model gave 75.3 dB at tt. In two of the ten ss_cold samples of the earlier bias one OTA's
transfer folded about 0.5 V from rest, which gave 53.02 dB and -29.24 dBFS; on this bias no
sample folds, and the worst spur is -69.997 dBFS at ss_hot, a few thousandths of a dB past
its row.

## Curves

![Spectrum at fs/8](model_spectrum.png)

The model at tt with its block figures and the noise estimate, a -6 dBFS tone at fs/8, code 32,
2^18 samples (`python3 -m vouch_notch.plots`, from the saved plain runs of run M of
2026-12-22). The line at 3 MHz is the quantisation pattern of a
tone at exactly fs/8, which the ideal loop shows too; it lies far outside the band.

![Notch against code](model_notch.png)

The model's plain runs at the four corners (run M), every valid code: the gain's share grows as
cot θ toward code 55.

![SNDR against input level](model_sndr_level.png)

The model at tt with noise, a tone at fs/8 + 120 Hz from -80 to 0 dBFS: 70.9 dB at -5 dBFS and
71.7 dB at 0 dBFS, where the OTA's swing still holds at tt (plain run of 2026-12-22).

![Placement of one path](vn_path_placement.png)

The four drawn leaves of one path as placed, before a path cell joins them.

## Bias points and power

| quantity | value | source |
|---|---|---|
| VCM, VREFP, VREFN | 0.55 V, 0.85 V, 0.25 V from the bench through 50 Ω | |
| IBIAS | 10 µA, 5 µA to each OTA | |
| X (OTA inputs, top plates) | at VREFP, 0.85 V | design |
| OTA outputs, common mode | VCM | design |
| one OTA's supply current | 234.2 µA at tt, 249.6 µA at ff_cold at 1.32 V and 85 °C (worst of the corners at both ends of the supply and temperature ranges) | extracted OTA, `signoff run signoff/vn_ota.toml`, 2026-12-23 (the OTA as redrawn; the same figures as on 2026-12-22) |
| OTA gain at rest | 79.5 dB tt, 71.9 ss_hot, 80.2 ss_cold, 84.8 ff_cold | schematic OTA, run M |
| OTA gain, lowest over ±0.6 V | 72.6 dB tt, 39.8 ss_hot, 74.9 ss_cold, 76.7 ff_cold (2026-12-21, earlier bias) | schematic OTA, `ota_params` bench |
| OTA gain, lowest over the output swing | 68.8 dB tt, 56.6 ss_hot, the bench stops at ss_cold, 67.4 ff_cold | schematic OTA, `ota_gain` bench, 2026-12-22 (`doc/corners.md`) |
| OTA sampled noise at X | 98.6 µV rms at tt (estimate from `.noise`, 2026-12-21, earlier bias) | schematic OTA, run M |
| whole IP power | 0.615 mW at tt, 0.684 mW at ff_cold | transistors, run T |

## Area

| cell | size | area |
|---|---|---|
| vn_ota | 49.0 µm × 186.5 µm | 9148 µm² |
| vn_comp | 14.6 µm × 38.7 µm | 566 µm² |
| vn_sc | 101.0 µm × 130.0 µm | 13130 µm² |
| vn_capbank | 488.3 µm × 254.7 µm | 0.124 mm² |
| vn_logic (routed) | | 16549 µm² |

A path is not drawn as one cell yet; its four leaves add up to about 0.147 mm², and the two
paths to about 0.29 mm² with the logic. The bank is about three times the size a compact array
would take (open item).

## Limits of the design

- The loop is second order at the notch. Its ideal SNDR at exactly fs/8 is 77.7 dB before any
  thermal noise, so the 78 dB stretch row is out of its reach; a second, cascaded modulator
  (MASH) is the way past it.
- Random cmim mismatch moves the notch by about 3 kHz (σ) at code 55; the notch row holds the
  systematic part.
- Every in-band noise figure is an estimate from ngspice `.noise`: ngspice has no periodic noise
  analysis, and its devices are silent in transient.

## Open items

Every row not met and every part not built stands in `signoff/pending` with its reason and best
figure. In short:

- SNDR (65.26 dB worst, ss_hot), notch at ss_hot (10.78 kHz), supply spur at ss_hot
  (-69.997 dBFS, sample 10): the OTA's noise, its gain and headroom over the swing at 1.08 V,
  and its PSRR at the slow, hot corner.
- OTA settling (128.3 ns), phase margin at ss_cold in the DC-linearised AC run (54.5°; with the
  β switches held on as in a slot the drawn OTA holds 60° at every corner, 65.71° worst at
  ff_cold, run H), common-mode recovery (7 slots).
- The path is not drawn as one cell, and the bank is 0.124 mm², about three times a compact
  array; the OTA is simulated as a schematic in the modulator's benches.
- The planted β-decode fault cannot be caught by the notch row while that row misses at ss_hot
  (with the fault, the model's notch at tt moves from 2.77 kHz to 403.87 kHz).
- At crossed corners (`doc/corners.md`) the OTA's supply current holds its row (249.6 µA worst,
  ff at 1.32 V and 85 °C, now a row of `signoff/vn_ota.toml`); its gain over the swing falls to
  52.1 dB hot at 1.08 V, and it misses settling, phase margin and common-mode recovery there as
  at the locked corners.
