xschem netlists without junction areas
======================================

The kit's xschem MOSFET symbols write no ad, as, pd or ps, so ngspice took
zero junction area for every decoder and multiplexer device.

Cause: the symbols' netlist format leaves the junction parameters out.

Fix: every instance carries its own format with explicit junction values,
and scripts/xschem_subckt.py stops the build when a kit MOSFET lacks them.
The same script turns xschem's commented top-level subcircuit into a plain
.subckt.
