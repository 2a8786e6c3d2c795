Bias current fell 40% at ss_cold
================================

A beta multiplier in strong inversion lost 40% of its current at ss_cold,
which slowed the clamp loop.

Cause: in strong inversion the reference holds gm only where the devices
follow the square law, and the current then follows mobility.

Fix: a core in near weak inversion at 2 uA a branch with a 28 kOhm rppd.
The bias current is 37% low at ss_cold and 54% high at ff_hot against tt,
with gm close to constant (schematic).
