Controller outputs late behind a balanced clock tree
====================================================

With the address and select registers behind the kit's clock-gate cells,
the flow's clock tree synthesis balanced every register against the gated
ones. It put two delay buffers before the ungated registers, their clock
arrived about 0.6 ns after CLK at the slow corner, and READY, EQ_N, SAE,
OLE and RA missed their half cycle (setup slack -0.398 ns at slow, 5%
derate, run of flow/run.sh).

Cause: the tree builder counts the delay through the gate cells as
insertion delay and balances it. Its delay buffer derate
(-delay_buffer_derate 0) left the two delay buffers in place in the
OpenROAD build on this machine.

Fix: the tree is built on CLK alone without insertion delay (-clk_nets CLK
-no_insertion_delay) and with sg13g2_buf_8 at its root, so each gate cell
drives its two or four registers directly. READY goes only to the host,
which samples it at the next rising edge, so it is timed over the whole
cycle. The flow then gave a setup slack of 0.018 ns at slow and a hold
slack of 0.071 ns at fast, with no violation (`signoff sim
signoff/lovtwin.toml flow`). RA now reaches its port about 0.2 ns after
WLEN at slow, since its clock passes the gate cell.

That fix left RA 0.2 ns behind WLEN, which made the decoder glitch (note
"Old row's word line raised when RA trails WLEN"), and its tree of three
sg13g2_buf_8 drew about 80 uA at tt. In the controller as it stands every
register sits behind one of four gate cells, so RA, WLEN, SAE, OLE and the
selects each leave through one gate cell and stay aligned, and CLK drives
only the four gate cells. flow/post_cts.tcl removes the tree that the
builder still inserts (a root and two leaves) and moves their loads onto
CLK. With the pins on the edges of the floorplan the flow then gave a setup
slack of 0.076 ns at slow and a hold slack of 0.081 ns at fast with no
violation (`make flow`, flow/run.sh), and the
controller drew 232 uA at tt in `make supply`, against 328 uA with the
balanced tree of the first fix.
