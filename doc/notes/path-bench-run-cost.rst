Path bench too slow for the run-cost budget
===========================================

A path run took 11 CPU minutes at tt with the first circuit and 15.6 with
the read-disturb fix, against 4.5 in the run-cost budget, and the whole
sign-off run took 341 CPU minutes.

Cause: the path holds about 2,000 PSP devices (the controller alone 688),
and every clock edge costs about ten time points of five to eight Newton
iterations each, so the device evaluation sets the time. The extracted
channel adds its split fingers and about 2,100 wiring capacitors, about
12% more.

Attempts, each a trial run of the path deck at tt, 46 ns or whole:

1. KLU as the linear solver. Figures unchanged to the last digit, run time
   down by about 40%. Kept in every bench that holds a channel.
2. Looser time-step control. chgtol=1e-13 cut the time points by a
   quarter but moved the access time by 90 ps and the supply current by
   20 uA, trtol=20 and reltol=2e-3 moved them by 30 to 50 ps and 10 uA,
   and a larger maximum step raised the iterations a point to 30. None
   kept. A run at reltol=1e-4 sits within 30 ps and 5 uA of the kept
   reltol=1e-3.
3. The bench clock as a sine squared by the kit buffer, which removes four
   breakpoints a cycle: about 10% faster, figures within 5 ps. Kept.
4. A kit clock gate on the ten controller registers that change only at
   E0, E1, E2 and E8. It saved 14 uA but made the run no faster, since the
   counter and the clock buffer still switch at every edge. Not kept.

5. Newton tolerances vntol=1e-4 and abstol=1e-9 (one pattern of the path
   deck at tt, ngspice alone): transient iterations down from 10,603 to
   10,227 and the run 2% shorter, every figure unchanged to 1e-5. Kept.
6. The trapezoidal method (same trial): 15% shorter, but the access time
   85 ps later and the peak cell voltage 3 mV higher than with gear at
   either tolerance. Not kept.

The device load takes 241 s of the 271 s of a pattern's transient, about
23 ms an iteration for some 2,000 PSP devices, so no solver setting left
can bring the run near its budget.

The path bench now also starts its first read at 2.5 ns. A path run on the
extracted channel takes about 9 CPU minutes at tt with six other runs on
the machine (`signoff sim signoff/lovtwin.toml path --corner tt`), still
twice its budget. The run-cost figures of the whole run are in the README.

7. The tran step, which ngspice also takes as the maximum step (trial on
   the extracted channel at tt, ngspice on the deck of `signoff sim
   signoff/lovtwin.toml path --corner tt --samples 0`, beside up to six
   other runs): 225 s at 70 ps, 234 s at 50 ps, 265 s at 35 ps, 240 s at
   100 ps and 250 s at 140 ps. The longer steps are rejected more often
   (499 and 609 of about 2,000 time points in the second pattern against
   299). The figures moved by at most 9 ps and 2 uA. The step stays at 70 ps.

On the faster machine of the .ci/run of commit 498381d a path run took
3.93 minutes, and the whole run 77.0 CPU minutes.

With the top-level wires and the controller as the flow builds it, a path
run took 425 s at tt alone against 258 s for the reference deck of commit
cc3b600 on the same machine (1.65 reference runs; one pattern of 212 s in
the trial deck, two pairs of runs at a time otherwise). The attempts
below are trials of one pattern at tt.

8. The priming read replaced by the latch state, set through .ic on each
   channel's SR latch with OLE held high through the operating point
   only: 20 ns less a pattern, 220 s for the whole deck with the earlier
   controller. The reset sequence of nine edges before the first request
   took 18 ns of it back. Kept.
9. The controller's clock tree taken out, every register behind one of
   four gate cells: time points from 2,654 to 2,184 and iterations from
   14,163 to 11,955 a pattern. Kept, for its timing and supply current as
   well.
10. trtol=14: iterations from 11,955 to 10,251, the access time 8 ps
    earlier and the read voltage 0.3 mV higher. Kept. A maximum step of
    100 ps or 140 ps on top of it raised the iterations to 10,492 and
    12,505, reltol=2e-3 cut them by 6%, abstol=1e-8 and vntol=3e-4 by 1%,
    the trapezoidal method by 7% with the access time 120 ps from a run at
    reltol 2e-4 and 35 ps steps, where gear stays within 25 ps. None kept.
    A pulse clock of 100 ps edges in place of the sine took 77% more
    iterations.
11. reltol=2e-3 on the final deck, with reset released before the first
    edge: a fifth fewer iterations at tt, and the figures within 15 ps and
    0.3 mV of a run at reltol 2e-4 with 35 ps steps. Kept in commit
    c9faffc, but the whole `.ci/run` of commit e008745 lost the path run
    at ff_hot to it: ngspice stopped at 41.2 ns with too small a time
    step at node vref, and four rows had no value at that corner. The
    same deck at reltol=1e-3, and at reltol=2e-3 with trtol=7, read all
    eight words at ff_hot (4.5 minutes each). reltol=1e-3 is back, the
    setting that every corner had passed in CI before.
12. trtol=14 taken back. The whole `.ci/run` of commit d8309b0 lost the
    path run of mismatch sample 1 at tt to it: ngspice stopped at 37.2 ns
    with too small a time step at the bench clock buffer's inner node. The
    same deck read all eight words at trtol=7 and at trtol=10. The path
    bench now runs at the default trtol, the iterations of item 10 given
    back.

The controller alone, with the bench's clock and request buffers and the
same tolerances, takes 9,925 iterations in 100 ns, as many as the whole
path takes in a pattern. Its clock edges set the time points and the
Newton work of the whole deck, and each iteration evaluates all 1,991 PSP
devices, 906 of them in the controller. A pattern now takes about 150 s
alone, so a path run is about 1.2 reference runs against the plan's 0.95.
