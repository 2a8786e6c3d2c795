Controller outputs SAE and OLE merged
=====================================

SAE and OLE have the same timing, so Yosys merged their registers, and the
netlist had two output ports on one net, which a SPICE subcircuit can't
express.

Cause: opt_merge joins identical flip-flops.

Fix: the synthesis script inserts a kit buffer where two ports share a net
(insbuf after opt_clean), and the converter refuses any netlist in which
two ports still share a net.

The controller netlist now comes from the flow, which drives every output
port through a buffer of its own, and the synthesis script is gone. The
converter's check stays.
