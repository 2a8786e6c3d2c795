Larger preamplifier mirrors lost the gain at SAE
================================================

With every preamplifier mirror at four times its area (PMOS 16/0.6 um,
NMOS 6.2/2 um and 5/2 um), the outputs sat 71 mV under VDD at SAE and
parted by about 5 mV for a 1 uA step, against 172 mV and 36 mV before
(schematic channel in the offset deck at tt, nominal). The PMOS mirrors'
share of the offset then rose from 0.49 uA to 0.66 uA sigma.

Cause: the output common mode is set by how far the PMOS copies go into
triode before they match the NMOS copies, and the longer devices have less
channel-length modulation, so the outputs rose towards VDD where the
copies' conductance is high. With the diode ratio retuned to bring them
back to 135 mV, the step still gave only 17 mV, because three PMOS devices
of four times the area slow INT and INC about four times, and the decision
comes 1 ns after EQ is released.

Fix: area is not the lever in this timing, overdrive is. The PMOS diodes
and copies keep 8 um and go from 0.3 um to 0.45 um, which lowers INT by
about 25 mV (0.51 V at ss_cold on the extracted channel). The NMOS copies
go from 2.5 um to 2.7 um, so the outputs again sit about 180 mV under VDD
at SAE, with 34 mV for a 1 uA step (schematic). The preamplifier devices
alone then give 0.80 uA sigma against 0.94 uA (schematic, 40 samples).
At 0.6 um, with NMOS of 2 um, they gave 0.70 uA but 26 mV/uA, and INT sat
a further 23 mV lower.
The trials are in note "Offset by device group".
