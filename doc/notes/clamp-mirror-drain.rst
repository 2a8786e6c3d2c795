Bit line 8 mV low at ss_cold
============================

At ss_cold the bit line sat 8 mV under VREF.

Cause: the OTA's output mirror device M5 had its drain near 0.8 V against
0.4 V on its diode, and the drain-induced current error appeared as offset.

Fix: cascodes on M5 and M6, biased from a matched 1 uA stack. The error is
2.3 mV at ss_cold (schematic).
