Preamplifier outputs drifted to mid-rail when balanced
======================================================

With 1:1 mirrors, balanced preamplifier outputs settled at 0.5 to 0.67 V
once EQ released them, too low for the NMOS input pair of the latch.

Cause: channel-length modulation in the NMOS copies, whose drains sit near
VDD while their diodes sit low, makes the copies carry more than the PMOS
copies.

Fix: NMOS diodes 1.24 times wider than the copies. Balanced outputs now sit
about 0.3 V under VDD, and 0.1 to 0.15 V under VDD at SAE (schematic).
