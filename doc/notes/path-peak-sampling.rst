Peak cell voltage sampled low at the path bench's step
======================================================

The path bench prints vpeak_v as the largest voltage across a cell at its
own time points. One pattern at tt rerun with reltol 2e-4, vntol 2e-5 and
35 ps steps gave 0.231 V against 0.206 V to 0.220 V at the bench's
tolerances, on row 7, column 10, 0.9 ns after E0 of the read of word 14: a
high-resistance cell of the unselected pair, whose node under the cell the
rising word line lifts while the hold switch takes its bit line to VSS.
The same rerun at ff_hot gave 0.209 V, as the bench did.

The spike is narrower than the bench's 70 ps step, so the bench can miss
up to about 25 mV of it. The row's limit of 0.25 V still holds on the fine
run. A finer step would double the cost of a run that counts fifteen times
in sign-off, so the bench keeps its step and this margin is stated here.
