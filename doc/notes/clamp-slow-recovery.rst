Bit line slow to recover after the word line
============================================

With a 3 uA OTA tail the bit line was still 34 mV low at tt and 44 mV low at
ss_cold 1.5 ns after the word line rose.

Cause: slew. The tail current charges about 40 fF at the cascode gate.

Fix: a 5 uA tail, and the step across the zero resistor, which speeds the
gate after the word-line edge. The loop bench gives 24 mV at tt and 36 mV at
ss_cold 1.5 ns after the edge, and the path bench reads 0.173 V across the
low-resistance cell at tt (schematic).
