# vouch-notch circuit design

The modulator is two first-order switched-capacitor paths, A and B, interleaved at fs = 8 MHz.
Each path is one integrator (C_F, never reset in operation) whose input and output are chopped
by pol, and one cross-coupled branch C_β sets β = 2 cos θ. This note fixes the signal levels,
the ports of every block and the timing of the phases. The loop equations and the ratios are
those of the architecture (Feng et al., "Polyphase decomposition for tunable band-pass
sigma-delta A/D converters", Sections IV and V).

## Levels and supplies

| net | value | note |
|---|---|---|
| VDDA | 1.2 V (1.08 to 1.32 V) | OTAs and their bias |
| VDDD | equal to VDDA | comparators, phases, switch drivers, code switches |
| VCM | 0.55 V | from the bench through 50 Ω |
| VREFP, VREFN | 0.85 V, 0.25 V | FS = VREFP - VREFN = 0.6 V differential peak |
| IBIAS | 10 µA into the IP | from a source of 1 MΩ; the OTA mirrors it |
| INP, INN | VCM ± 0.15 V at -6 dBFS | through 1 kΩ with 2 pF |

Every digital signal swings VSS to VDDD. Logic 1 of a phase closes its switches.

## Ratios

Unit capacitor u is one cap_cmim of 5.77 µm × 5.77 µm (about 51 fF). Per side:
C_F = 41u, C_in = 2u + 6u (k = 8/41), C_D = 8u, C_β = 26u fixed + 1, 2, 4, 8, 16, 32u by
CODE[5:0]; β(c) = (26 + c)/41.

## Common modes

The bottom plates work around VCM = 0.55 V, the level of the input and of the OTA outputs. The
top plates (X, XT, XD and the β bit tops) work at VREFP = 0.85 V: the top-plate resets go to
VREFP, and X, which only the top plates and C_F reach, settles to the same level within a few
slots. At 0.85 V a single PMOS conducts well at every corner, where a transmission gate at
mid-supply is about 120 kΩ·µm at ss_cold (15 kΩ·µm at tt). The OTA's NMOS input pair works at
0.85 V with its tail at about 0.45 to 0.54 V. The bottom-plate switches stay at mid-supply;
their PMOS devices have their wells on the quiet side of the switch (VCM, the pin, the other
path's output), which removes about 0.5 V of body bias and makes them five times stronger.

## OTA common mode and bias

The SC CMFB leaves the output common mode off VCM by exactly the distance between VBREF and
the sink gate that the folded branches need, so VBREF comes from a replica of one half at
1/19: the top PMOS (XP5), a replica pair on INP and INN with its own tail (XN7-XN9), the level
shift (XN10) and the sink (XN6). The replica pair's tail follows TAIL, so VBREF follows the
tail current, which moves by about 15% between the 0.55 V input common mode of reset and the
0.85 V of operation. Narrow fingers carry less current per width in this kit (a 2.6 µm finger
about a third less than a 9.8 µm one at tt, more at ss_cold), so the replica widths are set by
simulation, and the long replica sink follows the sinks over temperature. DC runs of the core
with the outputs held at 0.55 V (scratch, schematic) put VBREF within 7.4 mV of the needed
gate at the 0.55 V input common mode and within 14 mV at 0.85 V, at every corner.

The top mirror's reference XP1 must sit at the folding devices' source-drain voltage, since
both run near 0.15 V, where the current moves steeply with it. The boost holds the fold nodes
at VREFPS plus the level shift (XR1, XS1); XR5 and XN3 are copies of that shift hung below
VREFP, so the fold nodes sit at VREFP, and XP2 and XP3 at equal currents put XP1's drain there
too. The folding devices' headroom is then XR4's drop alone, and the sinks' is XR6's; both are
rppd, whose drop moves about 10% over the corners, where a rhigh drop moved 2.3 times. The
reference sinks XN1 and XN2 have cascodes whose gate is the IBIAS pin, held 0.18 V above the
diode by XRB, so their current does not follow VDDA, and PB's branch conducts once IBIAS flows.
Over the locked corners and fourteen crossings (`doc/corners.md`, ota_dc, 2026-12-22) the
folding devices have 0.13 to 0.17 V, XP1 is within 10 mV of them, and one OTA draws 213.0 to
249.6 µA (extracted).

Each refresh capacitor (152 fF) is three times the direct sense capacitor (51 fF). The two
refresh sets swap every slot, so one set always senses, and each slot removes about three
quarters of a stored error (one 51 fF unit against 97 fF removed a third).

The OTA's input offset is set mostly by the input pair (0.56 mV of each device's share at tt),
the CMFB sinks (0.46 mV), the level-shift sinks (0.36 mV at tt, 0.53 mV at ss_cold) and the
shift resistors, which move the fold node; the level-shift sinks were 0.70 mV each and the
sinks 0.63 mV before they were lengthened or widened (input-referred gate shifts from DC runs
of the core times the kit's σVth). Over 40 seeds of the kit's mismatch model the core alone
gives σ 1.13 mV at tt and 1.23 mV at ss_cold (1.46 mV before); the bench, with the switches
and the SC CMFB, reads more (3.81 mV worst of 10 samples at ss_cold).

## Reset

While RST is high the phases stand still, so the switched-capacitor CMFB of each OTA cannot act.
X is held at VREFP by one PMOS a side and OUT at VCM, so C_F leaves reset charged as in
operation, with the OTA's inputs already at the top plates' level, and each OTA holds its CMFB
node at the replica level VBREF through one NMOS switch. The first reset joined X to OUT (X at
VCM): the first active slot after release then moved the OTA's input common mode by 0.3 V
while the step settled, and ota_step read 475 ns at ss_cold (doc/failures.md). The CMFB sense capacitors then hold VCM - VBREF, as they do in operation, so the loop
needs no slots to recover its charge after release. Without the hold the operating point left
the CMFB node near 0 V and both outputs at the rail through reset.

## Slots and the counter

A slot is one CLK period (125 ns) and starts at the rising edge of CLK. A synchronous 2-bit
counter c = (b1 b0) advances on that edge; after reset the first slot has c = 0.

| c | active path | pol of the slot | POLA after the edge | POLB after the edge |
|---|---|---|---|---|
| 0 | A | + | 1 | 1 |
| 1 | B | + | 0 | 1 |
| 2 | A | - | 0 | 0 |
| 3 | B | - | 1 | 0 |

POL_P (1 means -) is the pol of path P's last active slot, so it changes at the edge where P's
comparator decides and holds for the two slots in which that decision is used. The input
chopper of P samples during P's correction slot for P's next active slot, whose pol is
NOT POL_P. POLA = NOT (b1 XOR b0) and POLB = NOT b1, both registered.

## Phases

Two non-overlapping phase pairs serve both paths: φ1 is high in even slots (A active, B
correcting) and φ2 in odd slots. Each comes early (E: top-plate switches) and late (bottom-plate
switches). Times are from CLK crossing half the supply, with 250 fF on each phase output and
CLK through 50 Ω into 2 pF, from the schematic of vn_phasegen (scratch runs at tt and ss_cold;
the other slot change differs by at most 0.03 ns).

| event | tt | ss_cold |
|---|---|---|
| φE of the ending slot falls (tops open) | 0.47 ns | 0.74 ns |
| CK of the path that was active rises (it samples its integrator, tops already open) | 0.97 ns | 1.50 ns |
| φ of the ending slot falls (bottoms open) | 2.19 ns | 3.47 ns |
| φE of the new slot rises (tops close) | 3.88 ns | 5.83 ns |
| φ of the new slot rises (bottoms move; DAC driven by the held decision) | 5.69 ns | 8.65 ns |

The comparator decides after its path's top plates have opened, so its kickback moves only the
OTA output and C_F, whose charge the OTA restores, and never reaches the array. Each gap is at
least 1 ns at every corner (1.24 ns at ff_cold in the startup bench), and CK lags φE by at least
0.34 ns (ff_cold). Every early phase falls through the same five gates after CLK, whatever the
counter state, so both paths sample at the same instant after their edge.

The block is built from static transmission-gate latches with weak keepers, so it holds its
state with the clock stopped. The reset synchroniser is two flops (four latches); the slot
parity is a latch that gates CLK into the ending slot's phase pair, and POLA and POLB are a
Johnson pair of latches written in the non-overlapping gated windows after even and odd slots.
The non-overlap delays are rppd resistors into cap_cmim capacitors, squared by inverters,
because an RC spreads less over the corners than a gate delay.

Per path the phases are PHAE = φ1E, PHA = φ1, PHCE = φ2E, PHC = φ2 for A, and the reverse for B. CKA is high during odd slots (A's decision is
taken at the start of its correction slot and then held by the SR latch); CKB is high during
even slots. RST is high while the synchronised RSTN is low.

## Switches of one path (vn_sc), per side p and n

| switch | closed on |
|---|---|
| XT to VREFP | PHCE (C_in samples, C_β is reset) |
| XT to X | PHAE |
| XD to X | PHCE |
| XD to VREFP | PHAE (C_D is reset) |
| BI1, BI2 to the input | PHC, straight when POL = 1, crossed when POL = 0 |
| BI1 to VREFP/VREFN (TEST) | PHC, straight when CHOP XOR POL = 1, crossed otherwise |
| BI2 to VCM (TEST) | PHC |
| BI1, BI2 to VCM | PHA |
| BB to VCM | PHC |
| BB to OTH (the other path's output) | PHA |
| BD to VREFP on p, VREFN on n | PHC and YS = 1 |
| BD to VREFN on p, VREFP on n | PHC and YS = 0 |
| BD to VCM | PHA |
| X to VREFP and OUT to VCM (reset) | RST |

Straight means p to INP (or VREFP, OTHP); crossed means p to INN. The sign of β is set by the
wiring of OTH in the top cell: path A takes OTHP = OUTP_B (straight, -β), path B takes
OTHP = OUTN_A (crossed, +β). The comparator sees INP = OUTP, so YS = 1 means s > 0.
DOUT = YS XOR POL, and DOUT = 1 means y = +1. DP/DN are VREFP/VREFN, swapped when DITH = 1.
The dither pair of vn_comp moves the trip point by ±29 mV at tt, ±FS/4 at the input through
k = 8/41 (comp bench, extracted).

Every select that is static through a slot (TEST, CHOP, POL, YS) sits in series with one switch
on a plain phase, so the block has no decoding gates. The input passes the TEST select, the PHC
sampler and then the POL chopper; the chopper sits behind the sampler so that, when POL flips at
the slot edge, both its sides rest at VCM and the pins, which the other path may still be
sampling, see no charge. Outside TEST, BI2 is joined to BI1, also in the gaps, which is harmless
because the top plates open first. In TEST the sampler takes the reference already swapped by
CHOP, so the chopper makes CHOP XOR POL, and BI2 holds VCM through NMOS devices alone. The DAC
has one PHC device per reference, which YS then steers to the p or n side. The top-plate
switches are single PMOS devices; the bottom-plate ones are transmission gates whose n gates
take the phase ports, and one inverter a phase drives the p gates, about 0.1 ns later.

The four β bottom-plate switches (BB to OTH and BB to VCM) are bootstrapped NMOS devices
(vn_boot): BB carries up to 4.5 pF and follows the other path's output across mid-supply, where
the 12u/36u transmission gate they replace reads 3.8 kΩ at 0.55 V and 13.5 kΩ at 0.6 V at
ss_cold (a DC sweep of the gate alone), 55 ns on the array. In vn_boot a 0.29 pF capacitor,
charged to VDDD while the switch is off, stands between the driven side and the gate while it
is on, so the gate rides about 0.9 VDDD above the signal and the switch gives a 0.6 to 0.8 ns
time constant on 4 pF from 0.3 to 0.85 V at ss_cold (scratch bench of vn_boot alone). No
junction or gate oxide sees more than VDDD: the gate's pull-down has a cascode, and the two
PMOS devices that touch the capacitor's top have their wells on it.

The β bits have their bottom plates on BB and their tops on their own nodes. A set bit joins its
top to XT through a PMOS code switch (0.15 µm a unit, 1 kΩ on 32u at ss_cold); a clear bit's top
is held at VREFP by a 0.6/0.13 µm keeper. The first keeper (0.15/10 µm, megohms) let a clear
bit's top ride on BB and relax over microseconds, which left a 0.2 mV tail in the next slots
through the other path's output (ota_step, doc/failures.md); a clear bit now loads the other
path's output with its capacitance to VREFP. The code switches are static, so their charge
never reaches X.
Each path loads φ and φE with about 45 and 30 fF (tt), so each phase output carries about 90
and 60 fF of switch gates plus the OTAs' CMFB phase inputs.

## Ports

| cell | ports, in order |
|---|---|
| vn_ota | VDDA VSS INP INN OUTP OUTN VCM IBIAS PHA PHC RST |
| vn_comp | VDDD VSS INP INN DP DN CK Q QB |
| vn_capbank | XP XN OUTP OUTN XTP XTN XDP XDN BI1P BI1N BI2P BI2N BDP BDN BBP BBN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 VREFP VDDD VSS |
| vn_sc | XP XN OUTP OUTN XTP XTN XDP XDN BI1P BI1N BI2P BI2N BDP BDN BBP BBN INP INN OTHP OTHN VREFP VREFN VCM PHA PHAE PHC PHCE POL YS DITH TEST CHOP RST DP DN DOUT VDDD VSS |
| vn_phasegen | VDDD VSS CLK RSTN PH1 PH1E PH2 PH2E CKA CKB POLA POLB RST |
| vn_path | VDDA VDDD VSS INP INN OTHP OTHN OUTP OUTN VREFP VREFN VCM IBIAS PHA PHAE PHC PHCE CK POL DITH TEST CHOP RST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DOUT |
| vouch_notch | VDDA VDDD VSS INP INN VREFP VREFN VCM IBIAS CLK RSTN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TEST CHOP DITHA DITHB DOUTA DOUTB |

The OTA's INN is the input that drives OUTP in the inverting sense, so X_p of the bank goes to
the OTA's INN and C_F closes the loop from OUTP. Complements of the phases are made where they
are used, next to the switches.

## Block benches

Each bench below is a plain deck in `benches/`, run by
`signoff sim signoff/vouch_notch.toml BENCH --corner CORNER` on the schematics of vn_ota,
vn_capbank and vn_sc (no layout yet). Every figure in this section comes from those runs.

### ota_step: settling against the held value

Both paths run in slot configuration at code 55; A's output steps in its active slot 8 while B
corrects. Phase 1 of slot 8 then stays high for 2 µs more with every other phase still, so the
same run gives both the value at the slot's end and the value the step settles to. The bench
prints `settle_ns`, the last instant outside ±0.2 mV (0.05% of 0.4 V) of the held value,
`slot_end_err_mv`, the slot-end value minus the held value, and `held_drift_mv` over the last
microsecond of the hold, which shows that the held value is not a leakage ramp.

| corner | settle_ns | slot_end_err_mv | held_drift_mv | step_v (V) |
|---|---|---|---|---|
| tt | 93.6 | -0.018 | 0.000 | 0.378 |
| ss_hot | 183.2 | -1.818 | 0.000 | 0.289 |
| ss_cold | 213.7 | -1.892 | 0.000 | 0.231 |
| ff_cold | 59.8 | 0.000 | -0.000 | 0.392 |

Judged against its own slot end, the same step read 122.0 ns at ss_hot and 123.5 ns at
ss_cold: the tail that the switch resistance adds (a time constant of about 27 ns at ss_hot, a
scratch run with the output sampled every 10 ns) was still 1.8 mV short when the slot ended.

### ota_ac: every case under its own name

The four cases (A active or correcting, codes 0 and 55) print `pm_deg_CASE`,
`cmfb_pm_deg_CASE`, the crossovers and the loop gain at 10 kHz. Every measured value starts each
case from a mark that no result can take; a case whose crossing or gain is not found prints
`failed` and an ngspice error line, which voids the run, so no case can borrow another case's
margin. `pm_deg` and `cmfb_pm_deg` are the worst over the four cases.

| corner | pm_deg (worst case) | cmfb_pm_deg (worst case) |
|---|---|---|
| tt | 81.1 (correcting, code 0) | 96.0 (active, code 0) |
| ss_hot | 74.0 (active, code 55) | 108.2 (correcting, code 0) |
| ss_cold | 55.8 (correcting, code 55) | 104.6 (active, code 55) |
| ff_cold | 74.8 (correcting, code 0) | 92.9 (correcting, code 0) |

### ota_loop: the loops in a held slot

A command bench of its own configuration, `signoff/vn_loop.toml`, in which the OTA, switches,
bank and comparator are the extracted cells (`vouch_notch/ota_loop.py`). For codes 0 and 55 the
whole modulator runs from reset as in the tran bench, with the inputs at VCM and TEST, CHOP and
dither low, through slots 0 to 15; CLK then stops low after its fall in slot 16, so phase 1 stays
high (A integrates, B corrects), and the run holds 400 ns. The bench checks PH1 and PH1E high and
PH2 and PH2E low at the end. The AC deck takes every node voltage at the end of the hold and ties
each node to it through 1 Ω and 1 MH, a short at DC and 63 GΩ at 10 kHz: the operating point is
the held state, with the latches' states and the charges of X, C_F, the bank, the CMFB
capacitors and the bootstrapped gates (1 GΩ ties lost the latches, `doc/failures.md`). The
differential loop is broken between X and the OTA's inputs in a copy of vn_path, the common-mode
loop at the CMFB node in front of the four sink fingers' gates in a copy of the extracted vn_ota,
each by a zero-volt source; a voltage and then a current injection at each break give T by Tian's
formula, and the margin is 180° plus T's unwrapped phase where |T| first falls through 1 (10 kHz
to 3 GHz, 20 points a decade). Stopping at slot 32 instead of 16 moves the active OTA's margin at
ff_cold, code 0, by 0.03°, a 250 ns hold instead of 400 ns by 0.15° (scratch runs, 2026-12-23).

`signoff sim signoff/vn_loop.toml ota_loop --corner X`, 2026-12-23, on the OTA as redrawn with
its level-shift and boost wiring cut (`doc/layout.md`; about 240 s of one thread a corner):

| corner | A active, code 0 | A active, code 55 | B correcting, worst code | CMFB, worst case |
|---|---|---|---|---|
| tt | 76.47° at 60.1 MHz | 102.6° | 99.1° | 92.6° |
| ss_hot | 81.29° at 46.9 MHz | 105.4° | 101.7° | 90.4° |
| ss_cold | 69.80° at 74.7 MHz | 92.2° | 100.2° | 83.7° |
| ff_cold | 65.71° at 78.8 MHz | 97.9° | 96.0° | 92.9° |

On the drawing before that cut the active OTA read 69.17°, 76.00°, 65.63° and 56.02° (ff_cold,
at 73.4 MHz, a miss; `signoff run signoff/vn_loop.toml`, 2026-12-23). AC runs of the same held
state at ff_cold with parts of that drawing's extracted wiring capacitance left out read 70.6°
without any of it, 69.3° without that on the boost amplifiers' and level shifts' nets, 64.3°
without the level shifts' alone, 57.5° without the boost amplifiers' alone and 62.4° without
the fold nodes' (scratch runs, 2026-12-23): the level-shift nodes SHP and SHN ran beside the
CMFB's refresh-capacitor bottoms B1P and B1N (10.9 fF each), which with 7.8 fF to VSS took about 27%
of the fold node's swing off the boost amplifiers' inputs behind the 51 fF bypass. The redrawn
OTA keeps them apart (7.7 fF in all on SHP) and shortens the boost nets (`doc/failures.md`).
Unlike ota_ac, which linearises the schematic OTA at its DC point with the bootstrapped gates
sagged, this bench finds every corner within its rows.

### cm_recover: common-mode recovery

The pair of ota_step with the phases running from the first slot and RST low, so only the SC
loops act. Each case starts both CMFB nodes and all four outputs at a rail (.ic; X follows its
output, as reset leaves C_F empty): CMFB low or high times outputs low or high. Both references
sit at VCM, so the DAC, which no comparator drives here, moves no charge and the differential
stays at zero; the real DAC moves no common mode either. The common mode of each OTA is read 1
to 3 ns before every slot end, and `cm_recover_slots` counts the slots until both stay within
10 mV of VCM (worst case; 32, the run's length and the whole-circuit run's lead-in, if never).
`cm_settle_slots` counts the same against the level each output ends at, which separates the
loop's speed from its static error.

| corner | cm_recover_slots | cm_settle_slots | settled common mode - VCM (mV) |
|---|---|---|---|
| tt | 3 (14 before) | 3 | +0.8 (A), +2.4 (B) |
| ss_cold | 3 (32 before) | 3 | -3.5 (A), -2.7 (B) |

From `signoff sim signoff/vouch_notch.toml cm_recover --corner tt,ss_cold` (schematic OTA and
switches, extracted bank, replica bias and 152 fF refresh capacitors); ss_hot and ff_cold are
still to be run. Before, one 51 fF refresh unit against the 97 fF sense capacitor removed about
a third of a stored error per slot, and VBREF was up to 20 mV off the needed sink gate: 14
slots at tt, 12 at ff_cold, and never within 10 mV at ss_hot (-11.0 mV) and ss_cold (-20.5 mV).

### ota_gain: DC gain over the swing

One OTA (its 5 µA share of IBIAS) with its SC CMFB clocked as in operation. The loop is closed by
kit capacitors, 41 units of cap_cmim for C_in and for C_F, so the outputs carry no DC load. After
1.5 µs at rest the input walks the output to +0.62 V differential in 2 µs and then across to
-0.62 V in 8 µs. The gain at each centre is the least-squares slope of the output against the
OTA's own input (X_N - X_P) over 0.1 V of output, taken 30 to 124 ns into each slot, where no
phase switches; centres run every 30 mV over ±0.51 V, the swing of code 55 at -6 dBFS.

| corner | gain_db_mid | gain_db_min |
|---|---|---|
| tt | 76.97 | 74.90 |
| ss_hot | 73.30 | 65.77 |
| ss_cold | 76.16 | 74.63 |
| ff_cold | 78.78 | 77.46 |

The slope fits leave 0.3 to 0.7 µV rms of the OTA's input against 13 to 18 µV spanned per window
(tt, scratch analysis of the same run). These figures become parameters of the model; the row
ota_gain_swing only prints them.
