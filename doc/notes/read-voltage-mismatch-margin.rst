Read voltage too close to its floor for mismatch
================================================

The read voltage at SAE was 0.155 V at ss_cold on the extracted channel
(whole `.ci/run` of commit aac0ba1), 5 mV over the floor, while each
clamp's OTA offset moves its bit line by about 6.5 mV sigma. The plan's
section 6 asks for about 0.174 V nominal at slow process and low supply,
cold and hot.

Cause: SAE sampled the cell while the clamp was still recovering from the
bit-line sag of the word-line step. A copy of the path deck at ss_cold that
measured the cell voltage after SAE gave, for the lowest read, 0.155 V at
SAE, 0.164 V 0.5 ns later, 0.169 V after 1 ns, 0.171 V after 1.5 ns and
0.172 V after 2 ns. The settled value, about 0.175 V, is set by the access
device's on-resistance, about 1.2 kOhm at ss_cold with 1.08 V on the word
line.

Fix, in three steps that add no bias current. The path figures are from
`signoff sim signoff/lovtwin.toml path --samples 0` and the hot column from
the same at `--at temp=105`, extracted channel, on the commits named.

=======================================================  =============  ==============  =============
Step                                                     ss_cold, -40C  ss_cold, 105C   tt
=======================================================  =============  ==============  =============
Before (commit aac0ba1, whole `.ci/run`)                 0.1552 V       not run         0.1718 V
SAE and OLE on E1 falling, EQ released at E1 (7e87e11)   0.1677 V       0.1657 V        0.1791 V
Access device 1.5 um wide, driver scaled (62f0ae0)       0.1718 V       not run         0.1833 V
SAE through sd3 and sd2 delay cells (4c896b7)            0.1754 V       not run         0.1836 V
=======================================================  =============  ==============  =============

The channel-level read bench, which judges the target row at both
temperatures, gave 0.1715 V and 0.1702 V with one sd2 cell on SAE, 0.1736
V and 0.1732 V with one sd3 cell, and 0.1766 V and 0.1758 V with both, at
-40 C and 105 C (`signoff sim signoff/lovtwin.toml channel_read --corner
ss_cold --samples 0`). With the preamplifier of note "Offset by device
group" merged as well (commit d8309b0) it gave 0.1755 V and 0.1745 V, and
the path 0.1749 V at ss_cold.

Sensing half a cycle later costs 1 ns of access time at every corner, and
the second delay cell about 0.4 ns more at ss_cold (5.47 ns at ss_cold and
4.59 ns at tt on commit 4c896b7). The wider access device adds half as
much gate load to each word line, so the driver's PMOS went from 6 um to
9 um and its long pull-down from 0.15 um to 0.22 um, which keeps the slow
fall. The word-line delay at ss_cold rose from 0.54 ns to 0.57 ns against
its 0.6 ns row, and the supply current at tt rose by about 8 uA, since the
cells and the preamplifier copies carry more current. VALID now rises at
E3, because with SAE this late DOUT settles after E2 falling at ss_cold.

The target of 0.174 V is met at 105 C with less than 1 mV to spare. More
would need a faster clamp loop, which costs bias current, a wider access
device, which the word-line delay row leaves little room for with the
present driver, or a later SAE, which the 6 ns access row at ss_cold
leaves about 0.5 ns for.
