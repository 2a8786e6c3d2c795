Loop bench operating point failed at ss_cold
============================================

The operating point of the loop bench did not converge at ss_cold.

Cause: the bit lines of the other channels float, since nothing but off
access devices and gates touches them.

Fix: the bench sets rshunt=1e12, which ties every node to ground through
1 TOhm and leaves the circuit as it is.
