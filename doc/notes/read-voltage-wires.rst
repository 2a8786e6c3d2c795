Read voltage under its floor with the top-level wires
=====================================================

With the floorplan's wires in the top level the read voltage at SAE fell
from 0.1544 V to 0.1494 V at ss_cold, under the floor of 0.15 V, and to
0.1475 V with the hardened controller as well (path bench, channel
extracted). The lowest reads are on channels 0 and 3, which carry X and S
wires of about 100 um to 115 um (20 fF to 23 fF each). A run with the S
wires taken out gave 0.1524 V, so about 2 mV of the loss is on X and 3 mV on
S, behind the sense gates.

Cause: the wire capacitance slows the clamp loop's recovery from the sag at
the word-line edge, and SAE samples the bit line before it has recovered.

A sense gate twice as wide recovered 0.8 mV on the loop bench and was not
kept. SAE and OLE now pass a kit delay cell in the control-line drivers:
sg13g2_dlygate4sd1_1 gave 0.1520 V, sg13g2_dlygate4sd2_1 0.1533 V and
sg13g2_dlygate4sd3_1 0.1573 V at ss_cold. The sd2 cell is kept. It costs
0.25 ns of access time at ss_cold and 0.1 ns at tt. A clamp with a larger
tail or bleed would recover the same, at a supply current the 800 uA row
does not leave.

With the select delay cell lengthened as well (note "Unselected pair
taken to VSS while the word line rises"), the whole `.ci/run` of commit
aac0ba1 gave 0.1552 V at ss_cold on the extracted channel, 5 mV over the
floor, and an access time of 4.10 ns at ss_cold and 3.28 ns at tt.
