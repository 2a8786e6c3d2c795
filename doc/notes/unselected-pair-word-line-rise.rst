Unselected pair taken to VSS while the word line rises
======================================================

The boot bench gave 0.247 V across a high-resistance cell of row 0 at
fs_cold, 3 mV under the 0.25 V limit, 1.0 ns after E0 of the first read
after power-up (column 3, the unselected pair). One pattern of the path
bench at tt rerun with reltol 2e-4, vntol 2e-5 and 35 ps steps gave
0.231 V on row 7 at the same point of its read, where the bench's own
tolerances gave 0.206 V to 0.220 V, since the spike is narrower than the
bench's 70 ps step.

Cause: the select of the unselected pair falls through a delay cell, so
that the pair leaves its clamps once the word line is up. With the
controller's outputs behind gate cells and the decoder's enable path, the
word line now rises later against that select, and the sd1 delay cell let
the hold switch take the pair's bit lines to VSS while the word line still
rose and lifted the node under each high-resistance cell.

Fix: the select delay cell is sg13g2_dlygate4sd3_1. The boot bench then
gave 0.205 V at fs_cold, and the fine rerun 0.211 V at tt and 0.208 V at
fs_cold, both on row 15. The read voltage at ss_cold rose from 0.1537 V to
0.1552 V, since the clamps see a smaller step when the pair opens.

In the whole `.ci/run` of commit aac0ba1 the boot bench's peak cell
voltage was at most 0.210 V (ff_hot) and the path's at most 0.215 V
(ff_hot), over every corner.
