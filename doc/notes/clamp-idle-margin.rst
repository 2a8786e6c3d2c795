Clamp phase margin low in the idle state
========================================

With a plain 37.5 fF compensation capacitor the clamp had 52 degrees of
phase margin in the idle state, where both pairs of the multiplexer hang on
one clamp and the cascode carries the bleed alone.

Cause: two bit lines on the bleed current give a low bit-line pole, close
to the crossover.

Fix: a 22 kOhm rppd in series with the compensation capacitor, which puts a
zero near 130 MHz over that pole. The loop bench gives at least 64.0
degrees in the idle state at every corner (schematic).
