# vouch-notch

vouch-notch is a tunable band-pass sigma-delta modulator for the impedance channel of a
wearable bioimpedance chip, on IHP SG13G2 with 1.2 V sg13_lv devices. It samples at
fs = 8 MHz and digitises the sensed voltage in a 4 kHz band around the excitation tone. A 6-bit
code sets the notch from fs/32 to fs/5, and full scale is 0.6 V differential peak.

The loop is the two-path polyphase form of a second-order band-pass NTF with zeros at
exp(±jθ) (Feng et al., "Polyphase decomposition for tunable band-pass sigma-delta A/D
converters", Sections IV and V). Two first-order switched-capacitor paths, A and B, run
interleaved at 4 MHz. Each path is one chopped integrator, and one cross-coupled capacitor
C_β sets β = 2 cos θ = (26 + code)/41, the only tuning coefficient. The STF is one delay.

```
            INP/INN ──┬──────────────────────────┬───────────
                      │                          │
               ┌──────┴──────┐   C_β (-β)  ┌──────┴──────┐
     CODE ────►│ path A      │◄────────────│ path B      │◄──── CODE
               │ vn_sc       │   C_β (+β)  │ vn_sc       │
               │ vn_capbank  │────────────►│ vn_capbank  │
               │ vn_ota      │             │ vn_ota      │
               │ vn_comp     │             │ vn_comp     │
               └──────┬──────┘             └──────┬──────┘
                      │ DOUTA     phases         │ DOUTB
                      ▼       ◄── vn_phasegen ──►▼
                               CLK, RSTN
```

The datasheet is `doc/datasheet.md`. The blocks, their ports, the phase timing and the switch
tables are in `doc/design.md`.
The review of the plan is `doc/design_review.rst`, and design failures met while building it
are in `doc/failures.md`.

## Results

Every figure below names the run that made it and says whether it comes from the schematic,
an extracted layout or the model. All four leaves of a path are drawn (`doc/layout.md`):
vn_comp, vn_capbank, vn_sc and vn_ota. Every bench that holds a comparator, a bank or a
path's switches simulates their extracted netlists; the OTA's schematic is still simulated in
the modulator's benches, because ota_ac cannot take the drawn OTA yet (`signoff/pending`), but
`signoff/vn_loop.toml` reads the drawn OTA's loops in the whole modulator about a held slot.
Each drawn leaf has its own configuration, and `signoff run` of each finds no DRC error,
matches LVS and meets its own row on the extracted netlist at every corner:

| configuration | row | limit | extracted, worst corner | tt |
|---|---|---|---|---|
| `signoff/vn_comp.toml` | decision at 1 mV overdrive | ≤ 2500 ps | 1837 ps (ss_cold) | 1005 ps |
| `signoff/vn_capbank.toml` | C_β/C_F against (26 + code)/41, codes 0, 32, 55 | ≤ 150 ppm | 40.8 ppm (tt) | 40.8 ppm |
| `signoff/vn_ota.toml` | supply current of one OTA, at 1.08 and 1.32 V and at -20 and 85 °C at each corner | ≤ 285 µA | 249.6 µA (ff_cold at 1.32 V, 85 °C) | 234.2 µA |
| `signoff/vn_sc.toml` | worst switch time constant on its bank capacitor | ≤ 6.3 ns | 6.12 ns (ss_cold, BI1's reset) | 1.06 ns |

These come from the `.ci/run` of 2026-12-21, which also gives each a SIGNOFF PASS, but for the
vn_ota row, which is from `signoff run signoff/vn_ota.toml` of 2026-12-23 on this revision's
OTA bias and drawing (SIGNOFF PASS; the same figures as on the drawing before).

The vn_sc configuration also plants a layout fault (a sampler PMOS well on VDDD in place of its
pin side, `tests/faults/sampler_well_on_vddd.patch`), which LVS catches. The drawn bank is
488 µm by 255 µm, well over the plan's area (`signoff/pending`), and X carries 331 fF of wiring
besides C_F.

The comparator (`benches/comp.sp`, trip points by bisection over clocks, dither pair at ±FS/4)
on its extracted layout, from `signoff sim signoff/vouch_notch.toml comp --corner X`:

| corner | dither, mV | offset, mV | decision at 1 mV, ps |
|---|---|---|---|
| tt | 28.93 | 4.19 | 1005 |
| ss_hot | 27.37 | 4.85 | 1595 |
| ss_cold | 41.31 | 3.98 | 1837 |
| ff_cold | 29.97 | 3.50 | 667 |

The comparator's offset comes from the drawn wiring and is open (`doc/failures.md`).

### Whole circuit

The tran bench (`vouch_notch/tran.py`) runs the whole circuit for 32 + 512 clocks with a
-6 dBFS tone at fs/8 through 1 kΩ at code 32, and demodulates the 512 recorded clocks. DITHA and
DITHB are the RTL's LFSR bits, played a level a CLK edge through 50 Ω, and DOUTA and DOUTB go
through the RTL's interleave (it agreed with the Python interleave on every bit of every run
below). The same bench then makes the model's block runs at its corner and runs the model on
the same stimulus, and `tone_err_db` is the difference of the two amplitudes. The circuit has
628 MOSFETs (extracted switches, bank and comparator; the OTA and the phase generator are
schematics). Figures from the tran bench in the `.ci/run` of 9d3aa42 (2026-12-22, this
revision's OTA bias, the four corners side by side with the other configurations on the 8
cores of this machine); `signoff sim signoff/vouch_notch.toml tran --corner X` at tt and
ss_cold the same day gave the same figures:

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| tone_tt, tone (transistors) | -6.52 to -5.52 dBFS | -6.005 | -6.019 | -6.029 | -5.999 |
| the model on the same stimulus | | -6.026 | -6.050 | -6.018 | -6.018 |
| agreement | ≤ 0.5 dB | 0.021 | 0.031 | 0.011 | 0.019 |
| power | ≤ 0.8 mW at tt | 0.615 | 0.546 | 0.528 | 0.684 |
| Newton iterations a clock | about 800 (plan) | 793 | 796 | 846 | 821 |
| tran wall time | 40 min (plan) | 36.5 min | 36.9 min | 39.2 min | 37.6 min |

On the earlier bias the same rows gave -6.001, -6.019, -6.044 and -6.011 dBFS, 0.654, 0.546,
0.492 and 0.790 mW, and 788, 795, 842 and 803 Newton iterations a clock.

The `.ci/run` of 2026-12-21, on a clean clone with the four corners side by side, gave the
earlier bias's figures to the last digit in 699 to 758 s a corner; the whole `.ci/run` took 27
minutes. Two `.ci/run`s of 2026-12-22 on the earlier bias took 1947 to 2503 s a corner and 61.5
and 82.5 minutes in all on this machine; the `.ci/run` of 9d3aa42 took 2190 to 2349 s a corner
and about 74 minutes.
The circuit before the LFSR dither had taken 17 to 19 minutes a corner on one machine and 80 to
85 on another: minutes follow the machine, iterations a clock do not. The earlier circuits are in
`doc/failures.md`: the first cut's ss_cold bit stream was an exact period-8 pattern
(-8.343 dBFS), because a transmission gate at VCM = 0.55 V on 1.08 V is nearly off at ss_cold.

### Model

`vouch_notch/model.py` runs the two paths slot by slot from the charge balance at X, with each
OTA's static transfer over ±0.64 V (finite gain along the swing, its offset and its swing limit),
the coupled pair's settling share, kT/C and the OTA's sampled noise (an estimate from `.noise`),
the charge ratios of every code, each path's own ratios and OTA (so gain and offset mismatch
between the paths), supply coupling from VDDA and VDDD, the chopper and the comparator dither.
The model bench (`vouch_notch/model_bench.py`) makes its block runs on the extracted bank,
switches and comparator at the corner and sample: the charges of every valid code
(`vouch_notch/charges.py`), and the OTA's transfer, the pair's settling, its noise and supply
coupling (`vouch_notch/ota_runs.py`). A plain run measures all 56 codes, a mismatch sample codes
0, 32 and 55; a run takes about 2.5 minutes of one core. Figures from
`signoff sim signoff/vouch_notch.toml model --corner X --samples 10`, 2026-12-23 (model;
block runs on the extracted bank, switches and comparator and the OTA's schematic, on the OTA
bias of this revision: reference cascodes, rppd headroom; `doc/failures.md`), plain and with 10
fixed-seed mismatch samples:

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| sndr, worst of 10 samples | ≥ 70 dB | 66.98 | 65.26 | 67.44 | 67.22 |
| sndr, plain run | ≥ 70 dB | 69.27 | 67.25 | 70.16 | 69.62 |
| notch, worst of 56 codes (code 55), plain run | ≤ 5 kHz | 2.77 | 10.78 | 2.78 | 1.24 |
| spur, worst of 10 samples | ≤ -70 dBFS | -75.79 | -69.997 | -73.23 | -79.14 |
| spur, plain run | ≤ -70 dBFS | -84.30 | -74.81 | -79.53 | -85.58 |
| OTA gain at rest, plain run | | 79.5 dB | 71.9 dB | 80.2 dB | 84.8 dB |
| active settling share, plain run | | 52 ppm | 632 ppm | 101 ppm | 0.4 ppm |

Until this revision the block runs of the OTA pair started its CMFB refresh capacitors at
levels that leakage set, and their first-phase kick was read as supply coupling: the samples
then gave 67.07 (tt, 9 samples: sample 9's supply run stopped in its operating point), 65.86,
67.71 and 67.55 dB and -75.78, -70.46, -64.49 and -68.20 dBFS (`.ci/run` of 9d3aa42), and the
plain runs 69.33, 67.72, 69.88 and 69.69 dB (`doc/failures.md`). On the earlier bias the plain runs gave 69.18, 67.08, 69.88 and 69.43 dB and a notch of 3.91,
12.38, 2.35 and 2.61 kHz, and the samples' worst SNDR and spur were 66.55, 65.47, 53.02 and
67.20 dB and -72.46, -69.34, -29.24 and -73.40 dBFS.

SNDR is the lowest in fs/8 ± 2 kHz over tone offsets of 0 to 250 Hz and two tone phases
(2^18 samples each). On the earlier bias, without its noise the model gave 75.3 dB at tt: the
OTA's sampled noise, 98.6 µV rms at X over its 60.5 MHz closed-loop noise bandwidth, sets the
SNDR, and is an estimate; the plain run's `noise_active_uv` (the output-referred noise a slot)
is 334.4 µV at tt on this bias and 339.2 µV on the earlier one. The notch moves most at code 55, where the OTA's gain at ss_hot (71.9 dB at rest)
and the pair's 632 ppm settling share shrink β. The spur is the largest
line that a 20 mVpp tone on both supplies puts in the band, at f0 + 1 kHz, fs/4 - f0 + 1 kHz
and fs/4 + f0 + 1 kHz, at codes 0, 32 and 55; it comes from VDDA coupling into an OTA's
step, 1.7 to 2.0 mV/V at ss_hot without mismatch and 3.78 mV/V in one ss_hot sample; the model
bench prints each OTA node's coupling (`vdda_node_*`). In two of the ten ss_cold samples of the earlier bias
one OTA's transfer folded about 0.5 V from rest (`doc/failures.md`): those gave the 53.02 dB and
the -29.24 dBFS; on this bias no ss_cold sample folds, and the spur misses at ss_hot only,
by a few thousandths of a dB (-69.997 dBFS, sample 10).
The fault planted in the β decode (bits 3 and 4 crossed in the drawn bank) moves the model's
notch at tt from 2.77 kHz to 403.87 kHz (plain runs, 2026-12-22). The curves are in `doc/datasheet.md`.

### Logic

`rtl/` holds the code clamp, the dither LFSR, the DOUT interleave, the phase accumulator and
the self-test correlator under `vn_logic`. The logic bench (`vouch_notch/logic_bench.py`) plays
the RTL in Icarus against the loop model (124,246 checks) and runs the reset test; the flow
bench runs the kit's stock OpenROAD flow (`flow/run.sh`, 125 ns). From
`signoff sim signoff/vouch_notch.toml logic` and `... flow` on 2026-12-21: 0 failures and 0
unknown outputs; routed with 0 violations, worst slack 0.448 ns (slow, hold) and 0.186 ns (fast,
hold) with the 5% derate; 1300 cells, 16,549 µm².

### Self-test on transistors

The whole circuit with TEST high from reset at code 0 (the input at VCM, CHOP, DITHA and DITHB
from the RTL played through 50 Ω, CHOP after the falling CLK edge) ran 2090 slots at tt, and its
DOUTA and DOUTB went through the RTL: DONE in slot 2085, MAG = 474 in the window 398 to 638, so
PASS (the ideal loop predicts 478 for the same slots, and the Python correlator read 474 from
the same bits). From `make selftest` (`signoff sim signoff/vouch_notch.toml selftest --corner
tt`) on 2026-12-21, on the OTA bias before the change of 2026-12-22, not run again since:
3039 s on one thread, 833 Newton iterations a clock; transistors, extracted
bank, switches and comparator, the OTA and the phase generator as schematics. The other corners
were not run.

### Blocks in their path

The OTA's benches in their path (extracted switches, bank and comparator, the OTA's
schematic) on this revision's OTA bias, 2026-12-22, from the same benches run with the scratch
crossing configuration of `doc/corners.md`, which holds the locked corners and changes no deck;
the offset's mismatch samples and the start-up bench are from the `.ci/run` of 9d3aa42, which
gave the same figures for the other rows:

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| ota_settle: 0.4 V step to 0.05% of its held value | ≤ 90 ns | 97.4 | 128.3 | 103.4 | 73.3 |
| ota_pm: differential loop, worst of 4 cases | ≥ 60° | 81.6 | 73.6 | 54.5 | 79.9 |
| cmfb_pm: common-mode loop, worst of 4 cases | ≥ 45° | 88.7 | 86.9 | 76.4 | 89.5 |
| cm_recover: slots to within 10 mV of VCM, worst start | ≤ 4 | 7 | 7 | 5 | 7 |
| ota_offset: OTA alone at 0.85 V input, worst of 10 samples | ≤ 5 mV | 1.34 | 1.51 | 1.55 | 1.21 |
| startup_order: slots with path A not first | 0 | 0 | 0 | 0 | 0 |

On the earlier bias (`signoff run`, 2026-12-21) the first four rows read 100.1, 131.7, 99.0
and 77.8 ns; 86.5°, 74.9°, 49.3° and 88.0°; 87.0°, 85.6°, 73.8° and 87.1°; and 6, 7, 5 and 5
slots. The settling figures were 169.7, 402.7, 781.2 and 111.9 ns before the keeper, the reset
and the bootstrapped switches. What is left is one exponential of about 13 ns at tt that both
paths share: the correcting OTA settles its DAC step while it drives the active path's β
array, and the extracted bank's wiring on BB (0.78 pF) and X (0.33 pF) makes it 13 ns where
the schematic bank gives 9.6 ns (76.6 ns to the band; scratch runs of the bench). ota_pm at
ss_cold is read by an AC run with the β switches nearly off (a bootstrapped gate sits at
0.93 V at the DC operating point instead of about 1.5 V). With the β switches held on as in a
slot, `signoff/vn_loop.toml` reads the drawn OTA's differential loop at 76.47°, 81.29°, 69.80°
and 65.71° and its CMFB loop at 92.56°, 90.40°, 83.74° and 92.93° (tt, ss_hot, ss_cold,
ff_cold; worst of the active and correcting OTA at codes 0 and 55; `signoff sim
signoff/vn_loop.toml ota_loop`, 2026-12-23, extracted OTA, switches, bank and comparator). On
the OTA as drawn before this revision it read 56.02° at ff_cold: the wiring of its level-shift
nodes beside the CMFB's refresh capacitors and of its boost amplifiers cost the margin, and the
OTA was redrawn for it (`doc/design.md`, ota_loop; `doc/failures.md`). The offset is now read on the OTA alone
(`benches/ota_dc.sp`), since the reset no longer puts the OTA in unity gain. The start-up bench
finds path A first after every reset at every corner, with non-overlap gaps of 1.24 ns
(ff_cold) to 2.81 ns.

The crossed corners (`doc/corners.md`, two rounds of 2026-12-22) hold the comparator, bank,
switch and start-up rows at all fourteen crossings. The first round found the OTA over its
current row hot at fast corners (311.6 µA at ff, 1.32 V, 85 °C, extracted), its gain over the
swing at 47.0 dB hot with bcs passives and its common mode 15.4 mV off VCM at ss_hot with bcs
passives; the OTA's bias was changed for it (reference cascodes, the fold level copied under
VREFP, rppd headroom; `doc/failures.md`). In the second round, on this revision, one OTA draws
213.0 to 249.6 µA over the corners and crossings, its lowest gain over the swing hot at 1.08 V
is 52.1 dB (schematic), and ota_idd is judged at both ends of the supply and temperature ranges
at each corner in CI. The OTA still misses ota_settle at every hot crossing (120.8 ns worst),
ota_pm at 1.08 V and -20 °C in the DC-linearised AC run (39.4° with bcs passives) and at ss,
1.32 V, -20 °C (57.4°), and cm_recover at nine crossings (at a tenth, sf at 1.32 V and -20 °C, one start stops in its operating point), these with the OTA's schematic
among the extracted switches, bank and comparator. Each is listed under a `crossed_` key.

The ideal loop model (`vouch_notch/loop.py`, pytest) reproduces the plan's swing peaks
(0.281 V at code 0, 0.351 V at code 32, 0.512 V at code 55) and gives, at code 32 with a
-6 dBFS tone at exactly fs/8 and ±FS/8 dither, an SNDR from 70.7 dB to 84.1 dB depending on the
tone's phase (16 phases, 3 dither seeds, 2^18 samples, no thermal noise). The demodulation
reads the amplitude of 512 bits with 0.010 dB standard deviation (200 records, ideal model).
Over tone offsets of 0 to 250 Hz from fs/8 (4 phases, 2 LFSR seeds, 2^18 samples, no thermal
noise, code 32) the ideal model's worst SNDR is 68.2 dB with ±FS/8 dither and 72.8 dB with
±FS/4 (`python3 sizing/dither_level.py`, 2026-12-21), so the comparator's dither pair now
gives ±FS/4, whose peak swing at code 55 is 0.56 V differential.

Every row that is not met, and every part not built yet, is listed with its reason in
`signoff/pending`.

## Running it

Two commands do all the set-up on a fresh machine of the project's kind (Debian with the
chip tools: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`):

| command | what it does |
|---|---|
| `make layout` | writes the GDS of every drawn leaf to `build/gds` (the tests build it first) |
| `make tran` | runs the whole modulator at the typical corner and prints its figures (11 to 80 minutes on one thread, depending on the machine) |
| `make selftest` | the self-test on transistors at tt, about 2100 clocks (about four times `make tran`); too long for CI |
| `make plots` | the model at the four corners and the datasheet's curves in `doc/` |
| `bash .ci/run` | installs the Python packages, runs the tests (`make test`): pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The project needs `signoff`, its sign-off tool, which judges every row of the specification
from the project's own benches. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: vn_ota, vn_comp, vn_capbank, vn_sc, vn_phasegen; the parents vn_path and vouch_notch |
| `benches/` | ngspice decks: ota_step, ota_ac, ota_gain, ota_dc, cm_recover, mismatch, startup, comp, capbank, sc_switch; the logic's Icarus benches |
| `layout/` | gdstk scripts: the kit's layers, rules and primitives, mirrored rows, the drawn leaves |
| `vouch_notch/` | Python: the model and its block runs, the ideal loop, the demodulation, the whole-circuit, held-slot loop and self-test benches, the logic and flow benches |
| `rtl/` | SystemVerilog of the logic, one module a file |
| `flow/` | the OpenROAD flow script and its configuration |
| `sizing/` | gm/ID tables from ngspice sweeps and the scripts that size the OTA and the comparator |
| `signoff/` | the configuration, the locked corners and limits, and the list of open items |
| `tests/` | pytest tests of the Python code, their input files, and the planted faults |
