Channel-level read against the path
===================================

The first cut of the channel-level read bench read word 31 (T low) and
then word 30 (C low), both on row 15, with a background of 0 in every
other row. Its second read came 1.9 mV to 3.2 mV under the path's least
read voltage at every corner (0.1533 V against 0.1552 V at ss_cold,
0.1695 V against 0.1718 V at tt), outside the 2 mV that the bench must
hold against the path. Its first read agreed with the path's read of the
same cell at ss_cold within 0.5 mV.

Cause: the data pattern. With that background every other cell on the
line of word 30's C cell holds the low resistance, and the path reads row
15 only against the inverse of its word. A copy of the path deck that
prints every cell's read voltage, run at ss_cold on commit 7d57aec with
the channel extracted, put the path's least read voltage on word 14 (row
7), whose line holds low-resistance cells only: 0.1552 V on channel 3 in
the first pattern and on channel 0 in the second. Its row 15 reads of
word 31 gave 0.1565 V to 0.1584 V. On the bench, row 15 on a line of
low-resistance cells read 2.8 mV lower than row 7 on the same line at
ss_cold (0.1533 V against 0.1561 V, C cell on BL1).

Fix: the bench reads word 31 against its inverse and then word 14, the
path's second pattern on channel 0, so it judges the C clamp on row 15
and the T clamp on the path's lowest read. It then agrees with the path's
least read voltage within 1.2 mV at every corner (README, section 4).
Row 15 on a line of low-resistance cells, 2 mV to 3 mV under the path's
least, is read by no bench and stands in signoff/pending.

With SAE at E1 falling and the redrawn clamp (a copy of commit 1dbaf2f
with the bench added, path and bench at every corner) the path's least
read voltage stays on word 14 at ss_cold and moves to word 31 read after
another read at the other corners, mostly on channels 1 and 2. The bench
reads word 31 as the first read after reset and lands 0.1 mV to 1.1 mV
over the path's least, and within 1.3 mV on a copy of commit 789f7b0 with
the access device 1.5 um wide.

The first cut also closed the gate enables of its controller registers
0.6 ns after E0, before the clock buffer's edge at ss_cold, so RA and the
selects never changed and the bench printed 0 V. Every enable now closes
in the high phase after its edge.

The path bench's truncation error (trtol=14) read 0.9 mV higher than a run
at reltol 1e-4 with 10 ps steps on this bench at ss_cold, because SAE came
60 ps early. The bench runs at the default truncation error, within
0.5 mV of the tight run at tt and ss_cold. The path bench was not rerun at
the tight tolerance.
