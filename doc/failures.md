# Design failures

Each entry is a failure met while building the circuit, with its cause and the fix.

## Operating point of the whole modulator did not converge

The first whole-circuit runs stopped before the transient: gmin and source stepping failed,
then the transient operating point failed with "timestep too small". Cause: every top plate and
bottom plate of the switched capacitors floats at DC whenever its switches are open, so the
DC matrix is singular. Fix: `rshunt=1e12` in the simulator options of the configuration. The
shunt leaks under 1 pA from a node at 0.55 V, which moves a 2 pF node by less than 0.1 µV in
a slot.

## Whole-circuit transient too slow at 0.01% tolerance

With gear integration at reltol 1e-4 the whole circuit (about 900 MOSFETs) took about
116 s per simulated microsecond at tt, about 2.2 hours for the 544-slot run. Cause: each Newton
iteration costs about 13 ms of PSP evaluation, and the tight tolerance needed 5 to 6 iterations
on each of about 160 time points a slot. Fix: the tran bench runs trapezoidal integration at
reltol 1e-3 (about 46 s per microsecond); the block benches that measure settling keep gear at
1e-4. The code inverters of the β array are shared by both sides, and the reference and dither
switches that pass VREFP or VREFN use one device instead of a transmission gate, which removes
48 MOSFETs.
