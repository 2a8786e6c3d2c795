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

Fix, in two steps that add no bias current (path bench, extracted
channel, `signoff sim signoff/lovtwin.toml path --samples 0`):

=======================================================  =============  ==============  =============
Step                                                     ss_cold, -40C  ss_cold, 105C   tt
=======================================================  =============  ==============  =============
Before (commit aac0ba1)                                  0.1552 V       not run         0.1718 V
SAE and OLE on E1 falling, EQ released at E1             0.1677 V       0.1657 V        0.1791 V
Access device 1.5 um wide, word-line driver scaled       0.1718 V       not run         0.1833 V
=======================================================  =============  ==============  =============

Sensing half a cycle later costs 1 ns of access time at every corner
(5.07 ns at ss_cold, 4.24 ns at tt). The wider access device adds half as
much gate load to each word line, so the driver's PMOS went from 6 um to
9 um and its long pull-down from 0.15 um to 0.22 um, which keeps the slow
fall. The word-line delay at ss_cold rose from 0.54 ns to 0.57 ns against
its 0.6 ns row, and the supply current at tt rose by about 8 uA, since the
cells and the preamplifier copies carry more current.

The nominal 0.174 V is not reached. Further gain would need a faster clamp
loop, which costs bias current, or a still wider access device, which the
word-line delay row does not leave room for with the present driver.
