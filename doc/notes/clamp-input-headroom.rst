OTA input pair out of headroom at sf_hot
========================================

With the wells of the input pair on the tail node, the pair had under 0.1 V
of drain headroom at sf_hot (slow NMOS, fast PMOS, 105 C), and the read
voltage fell to 0.154 V.

Cause: with no body effect the tail sat low, close to the mirror diodes.

Fix: the wells go to VDD, so body effect lifts the tail. The read voltage
at sf_hot became 0.162 V (schematic).
