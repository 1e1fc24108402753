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
phase generator is built from latches of our own, 96 MOSFETs; the whole circuit has 630.
RESULT_LEAN

## OTA

### Settling and phase margin with the real switches (open)
With the real array and switches, P's loop gain stops falling between about 3 and 50 MHz; the
crossover moves to 140-230 MHz, a 20-25 ns tail appears, and ota_settle misses 90 ns at tt,
ss_hot and ss_cold while ota_pm falls to 54.9° at ss_cold. With ideal capacitors and switches
the same OTA has 79° and a clean 49 MHz crossover at ss_hot. Cause: the transmission gates
work at VCM = 0.55 V on a 1.08 V supply, where neither device has much overdrive; a 6u/12u gate
measures 1.84 kΩ at ss_hot, about 8 ns with the 4.5 pF array. Four times wider top-plate, β
and code switches gave 106 ns at ss_hot, still short. Next: bootstrapped or boosted top-plate
switches, or a lower common mode on the top plates with a PMOS-input OTA.

### Common-mode recovery from stored charge (open)
From the CMFB node and the outputs at the rails (benches/cm_recover.sp, RST low), the output
common mode needs 14 slots at tt and 12 at ff_cold to come within 10 mV of VCM, against 4, and
at ss_hot and ss_cold it never does: it settles 11 mV and 20 to 42 mV low. Cause: one 51 fF
refresh unit against the 97 fF sense capacitor removes about a third of a stored error per
slot, and the replica level VBREF is off at the slow corners. No fix yet.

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

## Comparator

### Hysteresis from the SR latch
A NAND SR latch on the StrongARM outputs loaded them by the stored state, which moved the
threshold about 5 mV toward the last decision. Fix: small inverters into a NOR latch, so both
outputs see a fixed load; the hysteresis is now below the 0.5 mV ramp step at tt.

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
