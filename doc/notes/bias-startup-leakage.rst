Bias core starts without its start-up device when hot
=====================================================

With the start-up device XMs held off (its gate on VSS, the planted fault
bias_startup_disabled), the beta multiplier still reached its intended
point at ff_hot and sf_hot on both supply ramps, and at tt on the 10 us
ramp. The startup bench gave the results below, on the schematic of the
bias, from every node at zero.

=========  ========  =================================================
Corner     Ramp      Result with XMs off
=========  ========  =================================================
tt         0.1 us    no start, 0.013 uA 2 us after the ramp
tt         10 us     started, settle_us 0
ss_cold    0.1 us    no start, 0.0002 uA
ss_cold    10 us     no start, 0.0002 uA
ff_hot     0.1 us    started, settle_us 0.23
ff_hot     10 us     started, settle_us 0
sf_hot     0.1 us    started, settle_us 0.52
sf_hot     10 us     started, settle_us 0
fs_cold    0.1 us    no start, 0.0011 uA
fs_cold    10 us     no start, 0.0007 uA
=========  ========  =================================================

Cause: leakage of the core's wide NMOS. In the ff_hot run on the 0.1 us
ramp, XMn2 (80 um wide) already carried 1.1 uA with its gate below its
source when VDD was halfway up. It pulled VBP 0.23 V below VDD by the end
of the ramp, which turned the PMOS mirror on, and the loop left its zero
state without XMs.

The bias_startup row therefore shows that the start-up device works only
at tt on the short ramp and at the two cold corners, where the fault is
caught. At the hot corners the row passes with or without it. The bench
still starts from every node at zero.
