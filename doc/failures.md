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

### Transient stalls at a CLK edge (open)
The whole circuit stops with "timestep too small", always 0.1 to 0.5 ns into a CLK edge,
while the inverted clock inside the kit's flops of the phase generator falls: within 1.2 µs at
reltol 1e-3 (gear or trapezoidal), at 3.1 µs at 1e-3 with trtol 1, and at 3.9 µs at 3e-4
(scratch runs at tt). ngspice names VDDA or VDDD as the troubled node, but the phase generator
alone fails the same way at 1e-3; alone it ran 2 µs cleanly at 1e-4 and 6 µs at 3e-4. Supply
resistance, supply decoupling, 10 pF from VSS to ground, a 1 GΩ shunt, KLU, itl4 = 100, gmin
and the trapezoidal damping factor did not remove it. At 1e-4 the operating point of the whole
circuit does not converge even with the CMFB nodes set. The input edge decides it: the phase
generator alone, at trapezoidal reltol 1e-3, ran 10 µs cleanly with 0.2 ns and 0.5 ns steps
on CLK and RSTN through 50 Ω, but stalled with 1 ns ramps (at the RSTN edge) and with the
RC-shaped 1.1 ns clock (10 pF at the pin), and a two-inverter clock buffer inside the block
did not help, because its first gate then sees the slow edge. The whole circuit with 0.5 ns
edges at reltol 1e-3 still stalled at a CLK edge (3.9 µs at tt, 4.3 µs at ss_cold, 0.76 µs at
ff_cold; scratch runs), so the clock pin is not the only place. Not fixed: the next steps are
to find which gates of the switch logic and the phase generator stall at the failing edge (the
whole circuit with its digital parts bisected), and to replace the kit flops and gates there
with cells of our own that the simulator passes at 1e-3.

### Whole-circuit transient too slow (open)
The circuit has about 900 MOSFETs: phase generator 264 (six kit flops), switches and their
logic 186 a path, OTA 47, comparator 15 and β code switches 60 a path. Each Newton iteration
costs about 13 ms of PSP evaluation. At gear reltol 1e-4 a 1 µs run took 116 s at tt (2.2 hours
for 544 slots, with an earlier version of the blocks), and at 3e-4 the scratch runs, sharing the
machine with other runs, took between about 0.3 and 2 minutes per microsecond after an operating
point of up to 9 minutes. The plan's budget is 40 minutes a corner. Partial fix: the code inverters of the β array are
shared by both sides, and the reference and dither switches that pass VREFP or VREFN use one
device instead of a transmission gate (48 MOSFETs fewer). The tran bench is cut at 20 minutes
a corner in CI, so the tone, power and agreement rows stay pending until the device count or
the iteration count falls by about three times.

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
CLK edges. Fix in the benches: the clock is a 50 Ω source with 0.2 ns steps into 10 pF of pad
and wiring, which gives about 1.1 ns edges. The cause inside the flops is the one of the
whole-circuit entry above.
