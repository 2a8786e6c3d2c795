Sense latch wrong at 5 mV behind a NAND SR latch
================================================

With the NAND SR latch on the StrongARM outputs, the latch gave the wrong
sign at 5 mV. Moving its input to the bottom of the NAND stack only brought
the toggling point down to 2 mV.

Cause: a NAND input loads its StrongARM output with a capacitance that
depends on the state that the SR latch holds, so the two outputs were loaded
unequally.

Fix: an inverter pair on each StrongARM output ahead of the SR latch, which
loads both outputs alike. Hysteresis is under 0.5 mV at tt, ss_cold and
ff_hot (schematic).
