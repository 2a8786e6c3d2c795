Start-up device never turned off
================================

The first start-up circuit left the bias about 30% high, and a start-up that
stays on also set its own operating point, which settle_us then passed.

Cause: the detector's gate sat on the core node at 0.24 V, so the start-up
device stayed on. The bench compared the current with an operating point
that the stuck start-up had itself set.

Fix: the detector's gate moved to VBN. The startup bench prints no settle_us
when the start-up current at the end is 1% of the bias or more, so such a
circuit fails its row.
