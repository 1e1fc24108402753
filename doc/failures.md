# Design failures

Each entry is a failure met while building the circuit, with its cause and the fix. Where no
fix is in place yet, the entry says so and the row stands in `signoff/pending`.

## Whole modulator

### Operating point did not converge
The first whole-circuit runs stopped before the transient: gmin and source stepping failed,
then the transient operating point failed with "timestep too small". Cause: the top and
bottom plates of the switched capacitors float at DC whenever their switches are open, so the
DC matrix is singular. Fix: `rshunt=1e12` in the simulator options of the configuration; the
shunt leaks under 1 pA from a node at 0.55 V, which moves a 2 pF node by less than 0.1 µV in a
slot. With the SC common-mode loops of the OTAs the operating point still failed at reltol
1e-4, because their control nodes hold charge only and the shunt pulls them to ground. Fix: the
tran bench gives both CMFB nodes a `.nodeset` near their working level (0.32 V).

### Transient stalls at a CLK edge
The whole circuit stopped with "timestep too small" 0.1 to 0.6 ns into a CLK edge: within
1.2 µs at reltol 1e-3, at 3.9 µs at gear 3e-4 (scratch runs at tt). The node that ngspice names
is not the culprit; with `set ngdebug` it reports a NaN. Cause: the kit's PSP model has no
voltage limiting, so one bad Newton excursion at an edge, where the kit flops' internal nodes
have almost no capacitance, gives a NaN, and every retry with a smaller step starts again from
it. Supply resistance and decoupling, gmin, itl4, the trapezoidal damping factor and 22-MOSFET
flops of our own each moved the stall without removing it. Fix, in the tran bench: trapezoidal
integration at reltol 1e-3 with KLU and a 1 GΩ shunt, CLK through 50 Ω into a 2 pF pad (0.3 ns
edges), and a breakpoint source that forces 0.1 ns steps from 0.3 to 0.6 ns after every CLK
edge, where the latches switch. With it the landed circuit ran all 544 clocks at tt in 62
minutes (`signoff sim ... tran --corner tt`, -6.05 dBFS). In the circuit: the phase generator
was rebuilt from latches of our own with junctions and wire loads on every node (below).

### Whole-circuit transient too slow
The first cut had 970 MOSFETs after expansion, 288 in the phase generator (six kit flops of 34)
and 174 a path in vn_sc, of which 102 were decoding gates from kit cells. With the bench setting
above a corner took 62 minutes at tt on one thread, against 40. Fix: vn_sc has no decoding
(each static select in series with one switch on a plain phase), 100 MOSFETs a path, and the
phase generator is built from latches of our own, 96 MOSFETs; the whole circuit has 596. With
the bench setting of the next two entries, `signoff run signoff/vouch_notch.toml --only spec`
(2026-12-21, schematic, four corners side by side with other work on the 8 cores) ran 544
clocks at tt in 3427 s, ss_hot in 3384 s and ss_cold in 3537 s: 56 to 59 minutes, still over
40. The plan's budget is now about 800 Newton iterations a clock, since minutes follow the
machine: the present circuit takes 788 to 842 (11 to 15 minutes a corner on the machine of the
README's runs, 80 to 85 on another).

### Breakpoints one rounding error from the clock edge
With CLK as a repeating pulse, the run stopped with "timestep too small" exactly at the start
of an edge (3.885 µs and 4.51 µs, at every corner and with gear as well as trapezoidal
integration). Cause: the pulse source places some of its breakpoints a rounding error away
from its own corners, so the step controller meets an edge that is not where it stopped.
Fix: the tran bench writes CLK as a PWL source with every corner in whole picoseconds.

### Stalls at the comparator decision and the early-phase rise
After the clock fix, runs stopped 2 to 10 µs in, 0.1 to 3 ns after a CLK rise, with steps of
100 to 250 ps where the comparator decides or the early phase rises. Fix: a charge tolerance
of 1e-15 (ten times below the default) keeps the steps short where small digital nodes switch.
Three 16 µs runs at tt, ss_cold and ff_cold then ran without a stall, and the whole run finished
at tt, ss_hot and ss_cold; it costs about a third more Newton iterations. It is not a cure: in
the same `signoff run` the ff_cold run stopped at 47.01 µs, 2.9 ns after a CLK rise (open).

### OTA outputs at the rail through reset
With the phases standing still in reset, the SC common-mode loop cannot act and its control
node only holds charge; the operating point left it near 0 V, the OTA outputs at the rail, and
the first slots after reset stalled. Fix: in reset an NMOS joins the CMFB node to the replica
level VBREF.

### Dither gates kicked by the comparator tail
The dither pair's gates were driven by selects that read the other side's level; when CK rose
the comparator tail kicked the bare gate node by 80 mV. Fix: each gate has its own static
select from VREFP or VREFN and a 51 fF unit capacitor, which leaves about 10 mV.

## Model and its block runs

### SNDR short of 70 dB through the OTA's noise (open)
With the block figures of the present circuit the model gives 69.2 dB at tt and 67.1 dB at
ss_hot (plain runs of `signoff sim signoff/vouch_notch.toml model`), where the same model with
its noise left out gives 75.3 dB at tt. Cause: the OTA's sampled noise, an estimate from
`.noise` over its closed loop's 60.5 MHz noise bandwidth, is 98.6 µV rms at X at tt; through
the active slot's noise gain of about 3.5 it is ten times the kT/C of the capacitors in
output-referred power, and about seven times the share the plan gave the OTA. Open: more gm per
noise bandwidth in the OTA, or a larger C_F, with the OTA redesign.

### Notch at code 55 out of its row at ss_hot (open)
The model puts the code-55 notch 12.4 kHz above its design frequency at ss_hot, against 3.9 kHz
at tt. Cause: at ss_hot the OTA's gain is 70.9 dB at rest and falls to 39.8 dB over ±0.6 V
(`ota_params`, X at its 0.85 V working level), and the pair leaves 753 ppm of its step at the
slot end (τ 17.0 ns), both of which shrink the effective β. Open, with the OTA redesign.

### OTA transfer folds at the swing's edge at ss_cold (open)
In two of ten mismatch samples at ss_cold (`signoff sim signoff/vouch_notch.toml model --corner
ss_cold`), one OTA's local gain changes sign about 0.5 V from rest, on one side of the swing:
its input wanders by 50 to 100 µV over the walk where 80 dB asks 3 µV a step. The same samples
read 0.75 and -0.56 V/V of VDDA coupling into an active step and a settling share of about 1%,
and the model gives 53.0 and 56.2 dB SNDR and a -29 dBFS supply spur there. The cause is not
confirmed yet; the output stage's headroom at 1.08 V, which takes the gain to 39.8 dB over
±0.6 V at ss_hot, is the first suspect. Open, with the OTA redesign; the first check on the block run refused such curves outright, and now a
fold is a falling trend of the whole curve, so the model sees these samples as they are.

### Pumped reset in the pair's block runs
The first settling and supply runs clocked the phases through reset, as `benches/ota_step.sp`
does. The weak reset switches were then pumped and left about 20 mV at ss_cold, which β
amplified into a 0.65 V step. Fix: one slot with reset held sets every capacitor, and the
switches then stand still for two slots, as they do in reset in the modulator.

### Mismatch draws follow the instance order
In a mismatch sample ngspice draws each device's mismatch in instance order, so a device placed
ahead of an OTA in one deck and not in another gives the OTA a different draw, and the gain
curve, settling and supply runs of one sample would describe different OTAs. Fix: the OTAs come
first in every deck of `vouch_notch/ota_runs.py`. The charge runs hold no OTA, so their bank
and switch draws are their own.

### Operating point lost in mismatch samples
In mismatch samples the pair's operating point fails and ngspice falls back to a transient
operating point, which drops `.ic` values: the first supply run lost B's sampled input and read
4.9 V/V of VDDA coupling. Fix: the block runs set their state by slots of the circuit itself,
not by `.ic`.

### Late charge on the β bottom plates
In the charge runs, charge kept arriving on X for tens of nanoseconds after the β switches
closed (BB 40 µV short of the other path's output 52 ns into the slot at tt, code 0), and the
input charge was still arriving 58 ns into the slot at ss_cold. Fix, in the measurement: each
slot's charge is read up to 122 ns, just before the top plates open, and C_F is read in slots
of its own.

## OTA

### Settling and phase margin with the real switches (open)
With the real array and switches, P's loop gain stops falling between about 3 and 50 MHz; the
crossover moves to 140-230 MHz, a 20-25 ns tail appears, and ota_settle misses 90 ns at tt,
ss_hot and ss_cold while ota_pm falls to 54.9° at ss_cold. With ideal capacitors and switches
the same OTA has 79° and a clean 49 MHz crossover at ss_hot. Cause: the transmission gates
work at VCM = 0.55 V on a 1.08 V supply, where neither device has much overdrive; a 6u/12u gate
measures 1.84 kΩ at ss_hot, about 8 ns with the 4.5 pF array. Four times wider top-plate, β
and code switches gave 106 ns at ss_hot, still short. The switches were then rebuilt (see
"Switches at mid-supply" below): ota_step at tt fell to 86.7 ns, while ss_hot (118.9 ns) and
ss_cold (123 ns) still miss (scratch runs of the bench, 2026-12-21, schematic). With the
clear-bit keeper, the reset at VREFP and the bootstrapped β switches (entries below),
`signoff run signoff/vouch_notch.toml` read 100.1, 131.7, 99.0 and 77.8 ns (extracted switches,
bank and comparator): one exponential of about 13 ns at tt remains, shared by both paths,
where the correcting OTA settles its DAC step while it drives the active path's β array;
with the schematic bank it is 9.6 ns (76.6 ns to the band), so the extracted BB and X wiring
costs a third. A scratch run with the input pair and tail 25% wider and the folding PMOS 17%
wider gave 78.6 ns at tt and 104.1 ns at ss_hot at 296 µA an OTA, over the ota_idd row.

### A floating clear bit left a slow tail
With the held-value reference, ota_step at tt kept a 0.2 mV error that decayed over
microseconds (169.7 ns to the band, 0.37 mV at the slot's end). Every node's drift over the
hold pointed at the clear β bits: their tops, held at VREFP by a 0.15/10 µm keeper of
megohms, rode on BB by up to 80 mV and relaxed through the keeper, drawing their charge through
BB from the other path's output, which fed it back into X through C_β. Fix: a 0.6/0.13 µm
keeper holds a clear bit's top within a few nanoseconds; with the schematic bank the
slot-end error fell from 0.24 to 0.019 mV and the settling from 198 to 96 ns at tt (scratch
runs of the bench, schematic).

### Reset left X at VCM
At the slow corners the bench's step comes one slot after reset, and reset held X at VCM
through the X-to-OUT switch while the top plates sit at VREFP: the first active slot moved the
OTA's input common mode by about 0.3 V (0.55 to 0.83 V) and its tail with it while the step
settled. Fix: reset holds X at VREFP through one PMOS a side and OUT at VCM; with the keeper
fix, ota_step at tt fell from 95.6 to 85.5 ns on the schematic bank (scratch run). The whole
circuit gains the same clean start after reset.

### Phase margin at ss_cold: the AC bench and the drawn OTA (open)
With the bootstrapped β switches, `signoff run signoff/vouch_notch.toml` read ota_pm 49.3° at
ss_cold (correcting case, code 0; 86.5° at tt), where the OTA with the transmission gates had
given 66.6°, at crossovers of 78 to 125 MHz against 37 to 60 MHz at tt. The AC analysis
linearises the circuit at its DC operating point, and a bootstrapped gate is held up only by
the charge of its capacitor: at DC the gate of the β switch to the other path settles at
0.93 V (an operating-point run of the ota_ac deck at ss_cold), against about 1.5 V in
operation, so the switch is nearly off in the AC run and the loop sees BB through a large
resistance. That bench fault is not the whole miss: a loop measurement made outside the
project's benches, in the whole modulator with the drawn (extracted) OTA, switches, bank and
comparator, phase 1 held as in a slot, the bootstrapped gates held above their driven side and
the charges of C_F and of the switched-capacitor CMFB held at their slot values, still finds
the active OTA short of 60° at ss_cold, code 0, whatever the held gate level; every other case
at the four corners holds there, the CMFB loops too. The same measurement with the OTA's
schematic gives a wider margin at tt than with the drawn OTA, so the drawn OTA's wiring costs
margin that ota_ac, which takes only the schematic, does not see. Fix, in part: the held-slot
bench `signoff/vn_loop.toml` (ota_loop) now measures the loops as in a slot on the extracted
OTA; on this revision's bias and drawing it reads 69.80° at ss_cold and 65.71° at ff_cold, its
worst (next note). The locked ota_pm row still reads ota_ac and misses at ss_cold
(`signoff/pending`).

### Phase margin at ff_cold: the drawn OTA's level-shift and boost wiring
The bias change of 2026-12-22 came with a redrawn OTA, and the held-slot bench found its
active OTA at 56.02° at ff_cold, code 0 (crossover 73.4 MHz; `signoff run
signoff/vn_loop.toml`, 2026-12-23), where the earlier bias and its drawing had given 71.9° in a
measurement of the same kind outside the project's benches. Cause: the level-shift nodes SHP and SHN ran 63 µm beside the
CMFB's refresh-capacitor bottoms B1P and B1N (10.9 fF each, 25.5 fF in all on SHP), so the
51 fF bypass from the fold node delivered only about three quarters of its swing to the PMOS
boost amplifier; the boost nets carried 14.5 to 27 fF each (AN1 ran 54 µm between the CMFB and
IBG spines). AC runs of the held state with parts of that wiring left out read 64.3° without the
level shifts' and 69.3° without the level shifts' and boost nets' capacitance. Fix: the OTA was
redrawn (`layout/vn_ota.py`): each boost amplifier stands just below its cascode, the level
shift in one row, the CMFB alone at the top rows; SHP carries 7.7 fF and no coupling to a
refresh net, the boost nets 5.3 to 7.7 fF. The active OTA then reads 76.47°, 81.29°, 69.80° and
65.71° (tt, ss_hot, ss_cold, ff_cold; `signoff sim signoff/vn_loop.toml ota_loop`,
2026-12-23); `signoff run signoff/vn_ota.toml` still passes with the same supply currents.

### OTA output common mode through reset
With the CMFB node held at VBREF in reset, the outputs sat where the current balance put them:
0.47 to 0.50 V at tt and 0.40 V at ss_cold, and the integrator reset (X to OUT) kept the input
there too. After release the SC loop needed about ten slots to recover the charge of its sense
capacitors, which the OTA step bench (reset released one slot before the step) read as a slow,
wrong step at ss_cold. Fix: in reset OUT also goes to VCM (X stays joined to OUT), so the
sense capacitors hold VCM - VBREF as in operation; the tail was trimmed from 80.8 to 74 µm for the 0.85 V input
common mode, which leaves the needed CMFB gate within 20 mV of VBREF at every corner (DC runs
of the OTA core, outputs held at 0.55 V).

### Output swing at ss_cold (open)
At ss_cold the fold node sat 0.31 V below VDDA, because the rhigh reference grows at the slow,
cold corner, so the PMOS cascode left the outputs only about 0.67 V at the top. Fix, first
step: the reference resistor from 40 to 29 kΩ (0.2 V at tt, 0.23 V at ss_cold). The swing over
the whole range that code 55 needs at the slow corners is still to be shown.

### Common-mode recovery from stored charge
From the CMFB node and the outputs at the rails (benches/cm_recover.sp, RST low), the output
common mode needs 14 slots at tt and 12 at ff_cold to come within 10 mV of VCM, against 4, and
at ss_hot and ss_cold it never does: it settles 11 mV and 20 to 42 mV low. Cause: one 51 fF
refresh unit against the 97 fF sense capacitor removes about a third of a stored error per
slot, and the replica level VBREF is off at the slow corners. The replica was a top and a
sink alone, so its current missed the input pair's share and the level-shift current, and it
could not follow the tail current, which is about 15% lower with the inputs at 0.55 V than at
0.85 V (DC runs of the core: the needed gate 20 mV above VBREF at tt with the inputs at
0.55 V, 1 mV at 0.85 V). Fix: a replica of the whole half with its own input pair on INP and
INN (doc/design.md, "OTA common mode and bias"), and refresh capacitors three times the direct
sense capacitor: 3 slots from every start at tt and ss_cold (`signoff sim signoff/vouch_notch.toml
cm_recover --corner tt,ss_cold`, schematic); ss_hot and ff_cold are still to be run.

### Replica devices with narrow fingers
The first full replica scaled the main devices by 1/19 and 1/38 in width and put VBREF 70 mV
above the needed gate at tt and 120 mV at ss_cold. Cause: in this kit a narrow finger carries
much less current per width than a wide one at the same gate voltage (at 0.36 V and tt, 2.5
µA/µm for a 0.79 µm finger against 3.7 µA/µm for 7.5 µm fingers; at ss_cold 0.47 against
1.15), and longer devices carry more per square. Fix: replica widths set by simulation at the
bench's input common mode, and a long replica sink (2.45/3 µm), whose temperature behaviour
offsets that of the narrow replica tail.

### Level-shift sinks set the fold node
The 6 µA level-shift sinks (4.32/1 µm) and their 42 kΩ resistors move the fold node by their
mismatch, worth about 0.7 and 0.6 mV of input offset each device at tt. Lengthening the sinks to
3 µm at the same width ratio gave 14 µA, not 6, because longer devices carry more per square
here, and the fold node collapsed; at 2 µm, 6.1 µm wide gives the 6 µA. A lower shift current
lowered the fold node and raised the top PMOS current by 3.5 µA each, which took ota_idd to
287.7 µA at ff_cold; the shift voltage was then restored (6.1 µm, 1 by 23 µm resistors).


### Gain-boost amplifiers with low gain
Short-L inputs in strong inversion gave a boost gain near 12 and 71.7 dB at ss_hot. Fix: L =
1 µm inputs and L = 2 µm NMOS loads.

### Top PMOS near triode
At 0.15 V VSD the top PMOS had gm/gds 13. Fix: 0.2 V VSD (reference at VDDA - 0.2 V).

### Mirror currents 20-30% high
Bias devices ran at a different VDS from the main ones (297 µA per OTA). Fix: low-VDS replica
branches with cascodes and a trimmed tail ratio.

### PMOS-cascode boost inputs in triode
With a 0.2 V level shift the NMOS inputs of the PMOS-cascode boost amplifiers sat in triode at
ss_hot (gain 10). Fix: 0.25 V shift. Sensing the fold node directly with long, narrow inputs
failed (gain 2), because it needs the cascode VSG below the NMOS threshold.

### Level-shift RC too slow
125 kΩ with a 200 fF bypass gave a 30 ns pole in the boost loop. Fix: 42 kΩ at 6 µA with a
51 fF bypass.

### Output common mode 46-73 mV low
The replica's PMOS feed sat at 0.8 V VSD and the fold current differed from nominal. Fix: a
cascoded feed and a wider replica sink; the error is now within ±11 mV.

### Gain at ss_hot (open)
The gain is 73.4 dB at ss_hot against the 78 dB that the notch budget asks for; it reached
78.6 dB before the tail mirror was trimmed to 130 µA, after which the larger fold current made
the sinks lossier. At ±0.6 V differential and 1.08 V it falls to 55-59 dB at the slow corners.

### Current, gain and common mode at the crossed corners (current and gain mended)
At crossings of the specification's ranges that the locked corners leave out (`doc/corners.md`,
first round of 2026-12-22, on 13ff7aa), one OTA drew 311.6 µA at ff, 1.32 V, 85 °C against the
285 µA row, its lowest gain over the swing was 47 dB hot with bcs passives, and its common mode
settled 15.4 mV below VCM at ss_hot with bcs passives. Cause: the bias was set by rhigh drops
and by a mirror whose reference device followed the supply. XN1's drain sat at PB, so its
current rose 9% from 1.08 to 1.32 V against the IBIAS diode XN0; XR4's drop, which held the top
mirror's reference XP1 through its cascode, fell from 120 to 91 mV with bcs resistors, while the
folding devices' source-drain voltage, a difference of two other rhigh drops (XR5 against the
level shift XR1), moved differently, so the fold pair carried 42.5 times its reference against
39.1; and rhigh moves 2.3 times between its corners (TC1 -2300 ppm/K and ±25%), which left the
folding devices and the sinks 95 and 107 mV at ss_hot with bcs passives. A cascode gated from
VREFPS does not help (its gate follows VDDA, and XN1's current still rose 8.6%), and one gated
from NBC would wait for PB, a state with every branch off.
Fix: XN1 and XN2 have cascodes XN1C and XN2C whose gate is the IBIAS pin, lifted 0.18 V above
the diode's gate by XRB; XR5 and XN3 are copies of the level shift XR1 and its sink XS1 hung
below VREFP, so the boost holds the fold nodes at VREFP and XP1, through XP2 and XP3 at equal
currents, sits within 2 to 10 mV of the folding devices' source-drain voltage at every corner
and crossing; that voltage is the drop of XR4 alone, and XR4 and XR6 are rppd (±10%,
+170 ppm/K). The fold reference, the tail (+4%, for the higher pin), the tail's replica XN9 and
XP6 were sized again. The first sizing, a 10.8 kΩ XR4 (0.10 to 0.14 V) and 2% more fold
current, met the current but cost the model 1.3 dB of SNDR at tt (the folding devices near
triode: 400 against 339 µV of noise a slot) and 0.6 kHz of notch at ss_hot; the kept one,
13.8 kΩ (0.13 to 0.17 V) and 4.7 µA of reference, gives at least the earlier bias's plain-run
SNDR at every corner (scratch runs of the model and ota_gain, 2026-12-22, not kept).
Result (second round, `doc/corners.md`): 213.0 to 249.6 µA over the four corners and fourteen
crossings (ota_dc, extracted), and the ota_idd row now holds at both ends of the supply and
temperature ranges at each corner; the lowest gain over the swing at the hot crossings at
1.08 V rose from 47.0 to 55.0 dB (ff), 47.1 to 54.4 (ss with bcs passives) and 48.0 to 52.1
(fs), and at ss_hot from 55.9 to 56.6 dB; the model's plain-run notch at ss_hot fell from
12.38 to 10.80 kHz (at ss_cold it rose from 2.35 to 2.78 kHz); the settled common mode lies
within 3.9 mV of VCM everywhere. Not mended: the bench's common-mode servo current still spans
-6.3 to +6.4 µA over the corners and crossings (-10.0 to +8.8 before), hot against cold, so the
replica of the output branches does not follow temperature; ota_gain still stops at ss_cold
(the transfer folds near the swing's edge); ota_settle, ota_pm and cm_recover's slot count are
the OTA's own (`signoff/pending`). What the change cost, on the same benches: cm_recover from
the outputs at the upper rail takes 7 slots at tt and ff_cold against 6 and 5; ota_pm reads
57.4° at ss, 1.32 V, -20 °C against 78.7° (a new miss, in the DC-linearised AC run); ota_settle
at ss_cold is 103.4 ns against 99.0; and the lowest gain over the swing at tt and ff_cold is
68.8 and 67.4 dB against 70.2 and 72.0. Two runs on this bias stop in their transient operating
point ("timestep too small"): cm_recover's start with the CMFB node low and the outputs high at
sf, 1.32 V, -20 °C (not traced yet), and the supply-coupling block run (`ota_supply_vdda_up.sp`)
of mismatch sample 9 at tt in the `.ci/run` of 9d3aa42, which came from the pair runs' start
(note "Supply coupling read from the pair runs' start"). The same run's mismatch samples no
longer fold at ss_cold (67.71 dB worst against 53.02); its worst spur at ff_cold, -68.20 dBFS
(-73.40 before), came from the same start, and reads -79.14 dBFS with the start defined.

## Comparator

### Hysteresis from the SR latch
A NAND SR latch on the StrongARM outputs loaded them by the stored state, which moved the
threshold about 5 mV toward the last decision. Fix: small inverters into a NOR latch, so both
outputs see a fixed load; the hysteresis is now below the 0.5 mV ramp step at tt.

### Dither 40% larger with the drawn wiring
For ±FS/4 the dither pair was widened from 0.48 to 1.0 µm, which gave 29.3 mV at tt on the
schematic with its estimated wire loads (comp bench). On the extracted comparator the same pair
gave 40.7 mV: XP and XN carry 11 fF of wiring instead of the estimated 1 fF, and the trip shift
grows with it. Fix: the pair is sized on the extracted netlist, 0.7 µm, 28.9 mV at tt. The
level still moves over the corners, 27.4 mV at ss_hot to 41.3 mV at ss_cold (extracted).

### Decision time doubled by the first drawing
The first drawing put every Metal3 spine outside the rows (1021 µm²): XP and XN carried 13 to
15 fF and the decision at 1 mV overdrive took 1.33 ns at tt and 2.18 ns at ss_hot
(extracted), against 0.66 and 1.10 ns on the schematic. Fix: spines stand near the mean of
their nets' wires (566 µm²): 1.01 ns at tt, 1.59 ns at ss_hot, 1.84 ns at ss_cold.

### Systematic offset from the drawn wiring (open)
The extracted comparator has a 4.2 mV offset at tt (3.5 to 4.9 mV over the corners) where the
schematic has none. With each capacitor of the extracted netlist averaged with its mirror image
(XP with XN, ON with OP) a scratch run gave 0.15 mV, so the cause is the wiring: a pair's two
Metal2 tracks lie at different heights of a channel and see different neighbours, CK above all
(CK to XP 3.8 fF, to XN 3.5 fF). Averaging XP and XN alone leaves 2.1 mV, ON and OP alone
1.6 mV. Swapping a pair's tracks where the crossed rows swap sides already brought XP and XN
within 0.2 fF of each other. Next: a pair's nets on the same track height, each in its own
half, crossing on another metal. The loop shapes the offset like the dither, and it is about
one sigma of the input pair's mismatch. A second attempt gave a pair one shared height
wherever each net kept to its own half of the cell: CK then coupled equally to XP and XN
(3.22 and 3.21 fF), but ON and OP drifted apart (6.3 and 4.9 fF, Q to ON 1.8 fF) and the
offset rose to 13.0 mV at tt (extracted, scratch run), so we kept the nested tracks.

## Layout

### Mirrored devices were not mirror images
The first MOSFET primitive placed each inner contact column 0.18 µm after the gate before it
and 0.11 µm before the gate after it, so a mirrored device was not the mirror image of its
partner, and DRC and LVS passed all the same. Found by comparing each layer with its mirror
image. Fix: every contact column sits 0.11 µm from its gates (Cnt.f), and a finger is now
0.38 µm plus L long.

### OTA track below the Metal2 minimum area
The first OTA drawing had two DRC errors (M2.d, 0.129 µm² against 0.144): a net with one
terminal in a channel and its spine 0.13 µm beside it got a track only 0.43 µm long. Fix: the
rows module stretches a track to the minimum area. No track of vn_comp changed.

### First OTA drawing 183 µm tall
With one track a net in every channel, the rows that mix the cascodes, the boost amplifiers,
the bias and the CMFB brought 15 to 22 nets into a channel: 147 tracks in all, half of the
cell's 182.7 µm, and 1234 fF of wiring (`signoff run signoff/vn_ota.toml`). Fix: the tracks
are packed, so a pair whose two nets keep to their halves shares a level, and a spine is kept
off a capacitor's stacks only in the rows it crosses: 143.5 µm by 39.7 µm, 5693 µm², 1016 fF.
The pairs also became more even (OUTP and OUTN 45.4 and 53.1 fF before, 40.5 fF each after).

### ota_ac cannot simulate the drawn OTA (open)
With vn_ota drawn, `signoff sim signoff/vouch_notch.toml ota_ac` stops at "unknown subckt
vn_ota_core": the bench builds path A's OTA from vn_ota_core and vn_ota_cmfb so that its probes
sit between the core and the CMFB, and an extracted cell is one flat subcircuit. So ota_pm and
cmfb_pm have no extracted figure (signoff/pending). The differential probe can move to the OTA's
inputs, which gives the bench's own figure on the schematic (56.58° at tt); the CMFB loop has
no point outside the cell where it can be cut, so it needs either a probe inside the drawn cell
or the CMFB drawn as a leaf of its own.

### vn_sc's VCM well had no tie
The first drawing of vn_sc had nine DRC errors LU.a (P+ Activ in an NWell more than 20 µm from
a well tie), all in the VCM well that holds the resets of both sides with its tap in the
middle. Cause: the well group drew one pSD from its first PMOS to its last, over the tap
between them, which made the tap P+ and left the well with no tie. Fix: one pSD over each run of PMOS between
taps, never over a tap. The same covered tap stood in the middle of vn_sc's logic PMOS row,
whose row draws one pSD over all its PMOS; we took that tap out, as the end taps tie the well.

### The OTA's middle well tap tied nothing
vn_ota's folding row had a well tap in its middle, under the one pSD that the rows module drew
over all PMOS of a row, so the tap was P+ and tied nothing (the cause met in vn_sc above); DRC
passed, as the end taps lay within 20 µm of every PMOS. When that row took the NMOS-cascode
boost's PMOS and grew to 45.7 µm, DRC found four LU.a errors near its middle, and the row of the
NMOS cascodes with the bias NMOS, 49.0 µm wide, one LU.b. Fix: the rows module draws one pSD
over each run of PMOS between taps, never over a tap, and the NMOS row has a substrate tap in
its middle. The other leaves' drawings did not change.

## Phase generator

### Gaps from kit delay cells
sg13g2_dlygate4sd3_1 gives 0.40 ns at tt and 0.29 ns at ff_cold, so a 1 ns gap at ff_cold
needed three a gap (96 transistors). Fix: an rppd and cap_cmim RC delay squared by an
inverter; its spread over the corners is smaller (gap 1.11 ns at ff_cold, 1.49 ns at tt).

### Early phase fell too late
With the select taken from the flop's Q through a NOR and buf_8 the early phase fell 0.59 ns
after CLK at tt. Fix: selects from Q_N of the b0 flop and of a mirror flop holding NOT b0,
driven by nand2_2 and inv_8.

### Possible start race
The mirror flop has no clear, so both slot selects could be high before the first CLK edge.
Fix: the other flop's slower output must agree before a phase can rise.

### "Timestep too small" with straight clock ramps
With supplies through 1 Ω and a straight 1 ns CLK ramp, the startup bench stopped at random
CLK edges. Fix in the benches: the clock is a 50 Ω source with 0.2 ns steps into a 2 pF pad,
which gives about 0.3 ns edges, as in the tran bench. The cause inside the kit flops is the one
of the whole-circuit entry above.

### Kit flops too costly
Six sg13g2_dfrbp_1 flops and their gates were 288 MOSFETs, a third of the whole circuit, and
their nearly capacitance-free internal nodes were where the transient stalled. Fix: static
transmission-gate latches of our own with weak keepers, junction areas on every device and wire
loads on every internal net: 96 MOSFETs.

### Parity latch would not take a 1 at ss_cold
0.2/0.5 µm keepers against 0.4 µm transmission gates and a 0.5 µm pull-up gave a ratio near 1
at 1.08 V and -20 °C. Fix: 0.15/1 µm keepers, 1 µm PMOS in the gates and in their drivers.

### POLB inverted
Each latch inverts, so slot 0 read POLA, POLB = 1, 0. Fix: POLA's latch takes POLB directly and
POLB's latch an inverted copy of POLA.

### RST released too early with three latches
A release while CLK was high let RST fall at the next edge, a latency of 0 slots, which the
start-up bench counts as an error. Fix: four latches (two flops), the first cleared while CLK
is low.

### Early fall depended on the counter
With the slot parity taken as the XOR of the pol latches, φ1E fell 0.62 or 1.11 ns after CLK
at tt, so path B's sampling instant alternated. Fix: a clock-gated parity latch; every early
phase now falls through the same five gates, 0.47 ± 0.02 ns after CLK at tt.

### Comparator clock edges of 0.9 ns
The CK inverter also drove two RC delays. Fix: it drives only the comparator clock.

### Stall at trapezoidal 1e-3 with KLU
An earlier version stalled ("timestep too small", NaN at VDDD) about 2 to 3% per simulated µs
at ss_cold, always as φ1E rose in an even slot. Cause: the parity latch's input gate read EN1N,
so a small series stack switched together with the early driver. Fix: it reads CKA, which moves
about 0.5 ns later; 78 runs of 4 µs with the pad capacitance moved by a few fF then ran without
a stall (scratch runs at tt, ss_hot, ss_cold and ff_cold). Ideal resistors in place of the rppd
delays also removed the stalls, so the NaN may start in the kit's resistor model.

## Switches

### Switches at mid-supply
On 1.08 V at ss_cold the threshold voltages of the two devices add up to more than the supply,
so a transmission gate at 0.55 V is nearly off: 120 kΩ·µm (15 kΩ·µm at tt), where an NMOS at
0.25 V is 2.3 kΩ·µm and a PMOS at 0.85 V 4.8 kΩ·µm (operating-point runs, 1 mV across the
switch). The whole circuit fell into a period-8 pattern at ss_cold (-8.34 dBFS). Fix: the top
plates work at VREFP, where one PMOS does the job (24 µm, 175 Ω at ss_cold, on the 5 pF
array); the code switches moved from the bottom plates to the tops, so they also sit at VREFP;
the bottom-plate gates, which must stay at mid-supply, have their PMOS well on the quiet side
of the switch, which removes the body bias and makes the PMOS five times stronger (43 kΩ·µm at
ss_cold), and the β switch to the other path's output grew to 12u/36u. With the rebuilt
switches the whole circuit at ss_cold read -6.32 dBFS over the 416 recorded slots it reached
before a "timestep too small" stop at 57.89 µs (`signoff sim ... tran --corner ss_cold`,
scratch, schematic), against -8.34 dBFS before.

### Beta switch in its dead zone at ss_cold
With the rebuilt switches ota_step still read 575 ns at ss_cold, with the slot's end 47 mV
short of the held value. The waveforms showed BBN 16 mV behind the other path's output at the
slot's end and creeping on over hundreds of nanoseconds: the 12u/36u transmission gate from
BB to OTH, whose PMOS well is already on the quiet side, reads 3.8 kΩ at 0.55 V and 13.5 kΩ at
0.6 V at ss_cold (DC sweep of the gate alone, 1 mV across it), so on the 4.5 pF array the β
charge settles with 55 ns where the other path's output sits just above mid-supply. Widening
cannot help where both devices are near threshold. Fix: the four β bottom-plate switches
(to OTH and to VCM) are bootstrapped NMOS devices (vn_boot, doc/design.md), 0.6 to 0.8 ns on
4 pF from 0.3 to 0.85 V at ss_cold: ota_step at ss_cold went to 125.3 ns with a 0.22 mV
slot-end error (`signoff sim signoff/vouch_notch.toml ota_step --corner ss_cold`, 2026-12-21,
schematic OTA and switches, extracted bank and comparator, with the reset and keeper changes
below). The input chain (three 4u/8u gates in series, one of them the sampler) sits in the
same zone for tones above about 0.55 V and is still a transmission-gate chain (open).

### Bootstrapped switches stopped the whole-circuit run
The first whole-circuit runs with vn_boot stopped with "timestep too small" 5.2 ns after a CLK
rise at 2.39 µs (tt) and at 8.02 µs (ss_cold), the Newton iteration having run away from the
bootstrap circuits' gate-drive node P and the cascode's middle node C, a few femtofarads of
junction each, on which the kit's PSP (no voltage limiting) takes large steps. Scratch runs to
3.2 µs at tt: 5 fF on P, C and G passed the stop in 182 s; a charge tolerance of 1e-16 also
passed but took 249 s; 2 µm MIMs on P and C alone passed. Fix: a 3 µm MIM (about 15 fF, the
smallest whose top metal meets TM1.a) from P and from C to VSS in vn_boot.

### AC bench read a wrong operating point
With the top plates at VREFP, ota_ac's static phases left X at about 0.53 V (set by junction
leakage, since no switch reaches X at DC), where the top-plate PMOS is weak and the OTA's input
pair sits at the wrong common mode; the active-slot margin read 56.6° at tt. Held near its
operating level through 1 GΩ (a scratch copy of the bench), the same case read 73.7°. The bench
now gives X its operating level the same way.


### Chopper on the pin side kicked the input
With the POL chopper between the pins and the sampler, the chopper's nodes swapped between INP
and INN when POL flipped at the slot edge and kicked INP by 5 to 6 mV in the first 3 ns (tt),
while the other path was still sampling it. Fix: sampler on the pin side, chopper behind it;
both sides of the chopper rest at VCM when POL flips, and the kick is 0.015 mV.

### DAC select loaded the comparator latch
Equal halves in the series DAC switches put 23 fF on YS, the latch output. Fix: the wide half
on PHC and the narrow half on YS; YS sees 18 fF (12.8 fF before the change).

## Benches

### Settling judged against the slot's own end
ota_step took its final value at the end of the slot, so a tail that outlasted the slot counted
as settled: 122.0 ns at ss_hot. Fix: A's active phase is held 2 µs longer in the same run and
the step is judged against the held value: 183.2 ns at ss_hot, and the slot ends 1.8 mV short.

### A failed measure took the previous case's value
In ota_ac a meas that found no crossing kept the value of the case before, so a case without a
crossover would have read another case's margin. Fix: every measure starts each case from a
mark, each case prints under its own name, and a failed case voids the run.

### Common-mode hold left the mismatch bench open loop
The first mismatch bench kept each OTA's common-mode hold on, so that the common mode would not
move between slots. With mismatch the held level is open loop: in one sample at tt path A's
outputs sat near 0.25 V, OUTP reached 0.06 V at code 55, and that path's beta read 3% low. Fix:
the hold acts in the first two slots only, and the SC loops run through the measured slots.

### Reset residue read as offset
The mismatch bench first took each OTA's offset at the end of a reset slot in which the DAC had
dumped its charge, and the step of each active slot from 1 ns before the reset opened. At
ss_hot every sample read about -27 mV: the 0.5/1 µm reset gate (about 30 kΩ there) on 2 pF
leaves tens of millivolts of a slot's charge, and it was still moving when the step began.
Fix: both references at VCM in that bench, inputs at VCM until the first sampling slot, and
each step read from 2.5 ns into the active slot, after the reset gate has opened; nominal
offsets are now 0.04 mV (ss_hot) and 0.01 mV (tt).

### Supply coupling read from the pair runs' start
The model's supply coupling comes from two runs of the OTA pair (`vouch_notch/ota_runs.py`,
VDDA 5 mV up and down) and takes the difference of each OTA's step per volt. The runs started
the OTAs' CMFB refresh capacitors where the operating point leaves floating plates between open
switches: sub-pA leakage against the 1 TΩ shunts. The first phase then dumped an arbitrary
charge on CMFB and VBREF. In mismatch sample 5 at ff_cold the CMFB node of path A stood at
0.321 V in the up run and 0.054 V in the down run 25 ns in, and the two still differed by
6 mV when reset released, 350 ns later; the step slots read that memory as -4.37 and
-5.38 mV/V of VDDA coupling (at most 1.57 mV/V in the other samples), which gave the
-68.20 dBFS spur. The same start stopped the supply run of sample 9 at tt in its transient
operating point ("timestep too small"). Fix: the pair runs set the refresh capacitors as a
slot leaves them (tops at VCM, bottoms at 0.25 V, near VBREF). Sample 5 then reads 0.90 and
0.41 mV/V, sample 9 at tt runs, and the worst spur of 10 samples is -79.14 dBFS at ff_cold
and -73.23 at ss_cold (-68.20 and -64.49 before; `signoff sim signoff/vouch_notch.toml
model`, 2026-12-23, schematic OTA). The model bench prints each OTA node's coupling per volt
of VDDA (`vdda_node_*`), which is where the start showed. The seeds were the same before and
after the bias change, but the kit draws mismatch per device in netlist order, so the four
devices that the bias added redrew every device after them: the two runs' samples are not
the same draws.

### Switch bench stopped switching after its first slots
With the beta switches bootstrapped, sc_switch was lengthened from three slots to eight to take
BB to the other path's output at 0.30, 0.55 and 0.80 V. The first long run read BB at 0.548 V
in every later slot, and the measures of the slots without a step failed. Cause: the phase
sources gave one pulse (phase 1) and two pulses (phase 2), their last PULSE argument, which
was enough for three slots and left every switch open after them. Fix: four pulses each; a
measure that finds no step still voids the run.

### Held slot lost by 1 GΩ ties (ota_loop)
The first AC deck of ota_loop tied every node of the held slot through 1 GΩ to its held voltage,
with a `.nodeset` of every node, so that the floating nodes would keep their slot charge and the
driven ones find their own level. At ff_cold, code 0, ngspice's operating point did not converge
from the nodesets (nor with itl1 = 2000), and the dynamic gmin stepping that followed put the
phase generator in reset (RST at 1.32 V, held at 0.5 mV), flipped path A's comparator decision,
moved path B's comparator nodes by up to 1.17 V and left the active path's bootstrapped β gates
150 mV low (1.47 V against 1.63 V held); with the logic nodes pinned hard (those within 50 mV of
a rail) and 1 GΩ on the rest, gmin and true gmin stepping both failed and the operating point
with them. Cause: 1 GΩ decides nothing against the latches of the phase generator and the
comparators, and a stepping restarts them from no state. Fix: every node is tied through 1 Ω and
a 1 MH inductor, a short at DC and 63 GΩ at 10 kHz, so the operating point is the held state
itself, converged in 4 iterations. The bench checks the judged nodes against the held values and
the current their pins carry (26 nA at most on the outputs at ff_cold, the transient's residual
motion and its 1 GΩ shunts), and the header's 1 TΩ shunt draws only picoamperes through the
pins. With it the active OTA reads 56.0° at 73.4 MHz at ff_cold, code 0 (scratch run of the
bench, then `signoff sim signoff/vn_loop.toml ota_loop --corner ff_cold`, 2026-12-23).

### Release of reset stalled in the held-slot transient (ota_loop)
The first transients of ota_loop ran the split netlists, with the zero-volt joins of the loop
breaks in place, at tran.py's trapezoidal setting. At tt, code 0, the run stopped 0.3 ns into
the release of RSTN ('timestep too small', trouble with node vdda), the stall of the
whole-modulator entries above; without the joins it passed, but code 55 then stopped at the same
instant. Writing the RSTN corners in whole picoseconds or a 1 ns maximum step did not help; a 2
ns RSTN ramp or gear integration did. Fix: the transient runs the whole netlists, the split
copies serve the AC deck alone, and it integrates by gear. The held state does not depend on the
method: ss_hot and ss_cold read 76.00° and 65.63° with either, ff_cold 56.01° (trapezoidal) and
56.02° (gear) (`signoff sim signoff/vn_loop.toml ota_loop`, 2026-12-23).

## Capacitor bank

### A unit's charge depended on its neighbours
In a scratch extraction of a few columns at 7.65 µm row pitch, a top plate coupled about 40 aF
(0.08% of a unit) to the bottom plate of the unit above or below it, so a C_β unit beside a
C_in unit or a dummy moved less charge than one among C_β units, tens of ppm over the array.
Cause: fringe from the TopMetal1 plate across the 1.88 µm gap to the next Metal5 plate. Fix:
rows 9.96 µm apart with a grounded TopMetal1 strip between them; in the same test the
neighbours' share no longer shows, and P and N units and dummies can sit anywhere in a column.

### Bit tracks coupled past the end of the grounded tracks
In the same scratch cell the column tracks ran 16 µm beyond the array without grounded tracks
between them, and a bit's track took 0.46 fF from the XT track of the next column, about 350
ppm of C_β. Fix: the grounded TopMetal2 tracks run on through the top region; bit tracks go
only up, the top plates of X, XT and XD only down.

### Metal5 plane wider than 30 µm
The first plane over the top region and beside the array broke the kit's slit rule (Slt.c).
Fix: no Metal5 beside the array, and 1 µm openings on the middle of every column between the
joiner levels, over grounded Metal3, and between the two bus bands below the array.

### Bottom plates loaded to ground
With eight Metal4 tracks under every column (unused ones grounded, 0.35 µm apart) and the mesh
0.24 µm from each plate, BBP carried 2.0 pF of wiring, 1.7 pF of it to ground, against the
schematic's estimate of 42 fF. Fix: only the tracks that a column uses, each from its highest
unit down, dummies grounded through short stubs, and the mesh 0.8 µm from the plates: 0.78 pF
(0.48 pF to ground). The wider gaps let the top-plate tracks see the BB tracks: the worst β
error at tt went from 11 to 23 ppm (capbank bench, extracted).

### Bench: BB stopped short of its source
On the schematic the first bench read β 170 to 190 ppm low at tt. Cause: the keepers draw
current from BB through the clear bits while their tops relax, and BB settled 15 µV short of
its source behind 50 Ω. Fix: each window's charge is taken per volt that the stepped pin moved.

### Bench: XT slower than the window
At code 55 the first bench read 1460 ppm. Cause: XT joined the virtual ground through 1 kΩ,
a 7 ns time constant with 89 units and the set bits behind their switches, and the 60 ns
window left 2.5e-4 of the charge. Fix: 100 Ω, windows of 100 ns and the charge taken over the
first 40 ns after each step.
