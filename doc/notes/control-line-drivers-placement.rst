Control-line drivers placed far from the controller
===================================================

With the top-level wires in, the first floorplan put the EQ_N, SAE and OLE
buffers in a row under the sense channels, at the centre of the row. The
access time at ss_cold rose from 3.53 ns to 3.89 ns, and at tt from
2.92 ns to 3.11 ns, over the stretch goal of 3 ns (path bench on commit
7e72fe5, sense channel extracted).

Cause: the controller drives OLE from a register (sg13g2_dfrbpq_1) and SAE
from a sg13g2_buf_1 on OLE, so both weak outputs drove about 95 um of
wire (19 fF each) to the buffers, and SAE waited on both in series. SAE
at its buffer came 300 ps later than in the second floorplan.

Fix: the three buffers are placed in the routing channel under the
controller's south-east corner, so the controller's outputs see 0.6 um
of wire and the buffers (sg13g2_buf_8 for SAE) drive the long lines,
about 325 um with a tap at each channel. The select drivers likewise sit
against the controller's east edge, under the decoder. The access time
at ss_cold became 3.59 ns and at tt 2.97 ns (commit d326fd4).
