Decoder supply current too high
===============================

At one read every 20 ns the decoder first drew 18.9 uA at tt, most of it in
the WLEN line that runs into sixteen NAND3 gates.

Cause: NAND3 gates sized 3/1.5 um and a WLEN buffer of 4/8 um, larger than
the word-line delay needs.

Fix: NAND3 gates of 2/1 um and a WLEN buffer of 2.5/5 um. The decoder bench
gives 14.9 uA at tt and still 0.479 ns at ss_cold (schematic).
