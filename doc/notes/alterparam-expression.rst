alterparam dropped part of an expression
========================================

In the offset bench, alterparam p = $&x - 4u set p to x and silently
dropped the subtraction.

Cause: ngspice's alterparam takes one value after substitution.

Fix: the value is computed with let first and passed alone.
