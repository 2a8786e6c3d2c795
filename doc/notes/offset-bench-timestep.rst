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
chance. At reltol=5e-4 with KLU it then stopped in the whole sign-off run
at tt and fs_cold, at about 0.45 V on the ramp (40.6 ns at tt), always at
the same instant for the same settings. Neither a higher iteration limit
(itl4=50), rshunt=1e12 nor gmin=1e-11 moved the stop, the trapezoidal
method moved it to ss_cold, and a 1 ns step limit or the first-order
method ran at every corner at 1.6 to 3.3 times the cost.

Fix: the ramp is a piecewise-linear source of 2 ns segments feeding the
supplies and VREF, so the solver restarts its step at every segment while
the supply rises and still takes long steps during the 1 us wait. Trial
runs of the boot deck ran at all five corners with reltol=5e-4 and KLU,
88 to 95 CPU seconds each with four other runs on the machine (1 ns
segments also ran, at about 100 s).

A later trial of reltol=1e-3 on the boot deck, with the 2 ns segments and
KLU (signoff sim boot at all five corners, on the drawn channel), read the
word at four corners and stopped at tt with 'timestep too small' at node
VREF 171 ns into the run, in the 1 us wait. The boot deck stays at 5e-4.

With the redrawn preamplifier, sample 38 of the sign-off draw at tt
stopped at reltol=5e-4 with 'timestep too small' at node VREF 12.3 ns into
a bisection step, just after SAE. The same deck gave 0.281 uA at 4e-4 and
at 2e-4 (ngspice alone on the run's deck, 10 s and 14 s). The offset deck
now uses reltol=2e-4, for margin over the other samples of the long runs.
