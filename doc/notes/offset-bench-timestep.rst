Offset bench stopped on one mismatch sample
===========================================

With reltol=1e-3, one sample of 200 (seed 7, sample 70088) stopped with
"timestep too small" at node VREF 12.2 ns into a bisection step, so the
offset row gave no value for the run.

Cause: the looser tolerance, taken to shorten the bench. The same sample
runs with reltol=1e-4, 2e-4 and 5e-4 and gives 1.156 uA at all three,
while 1e-3 fails whichever linear solver is used.

Fix: the offset deck uses reltol=5e-4, which kept most of the saving
(26 s for this sample against 41 s at 1e-4).

The boot bench met the same stop at VREF during the supply ramp at
ss_cold with reltol=1e-3 and the default solver, and ran with KLU only by
chance. It now uses reltol=5e-4 with KLU as well (trial runs of the boot
deck at ss_cold).
