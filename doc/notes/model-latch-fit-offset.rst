Model bench stopped on a division by zero in the latch fit
===========================================================

A trial sense latch with its regenerative pairs at l = 1.3 um (schematic,
signoff sim model --corner tt --schematic) stopped the model bench with
Python's "float division by zero" in place of a message about the latch.
Q fell about 2 ns after SAE at the 5 mV input and rose at once, so the fit
of ``t = t0 + tau ln(V_swing / |v - V_os|)`` drove the offset to the small
input itself, where the logarithm's argument has no finite value.

Cause: the fixed point on tau and the offset had no guard for an offset
that reaches the small input.

Fix: fit_decision in scripts/model_bench.py stops with a BenchError that
names the small input and both small-input edges once the offset comes
within 0.1% of the small input, and tests/test_model.py holds that case
with a slow falling and a slow rising edge.
