Read voltage at its floor in the first path run
===============================================

The first path run at tt read all eight words but gave only 0.153 V across
the low-resistance cell at SAE rising, against 0.15 V to 0.25 V.

Cause: at E0 the word-line current step and the charge that the unselected
pair's transmission gates inject into the shared X and S nodes both pull
the bit line down, and the first clamp, with a 3 uA tail, took about 3 ns
to recover.

Fix: the clamp got a 5 uA tail and a zero resistor in its compensation,
which speeds the cascode gate after the edge. The same path bench gives
0.173 V at tt (schematic).
