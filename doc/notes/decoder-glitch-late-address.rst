Old row's word line raised when RA trails WLEN
==============================================

With the address registers behind a clock-gate cell and WLEN on the plain
clock, RA reached the decoder about 0.2 ns after WLEN at the slow corner
(OpenSTA on the routed controller). The decoder bench, with RA skewed by
the controller's spread, then raised the previous even row's word line at
each step where RA[0] rises: 0.31 V at tt and a full-rail pulse at
ff_hot, so decoder_select failed at tt and ff_hot and decoder_idle at
ff_hot. In a read that row's cells would conduct into the selected bit
lines.

Cause: the decoder's enable path is one stage longer than its predecode,
which covers a spread of a few tens of picoseconds. A late RA leaves the old
predecode lines up while the enable arrives.

Two inverters more on the enable path removed the glitch, but pushed
wordline_delay to 0.647 ns at ss_cold against 0.6 ns, and a wider row gate
gave 0.651 ns. The fix is in the controller: WLEN, SAE, OLE and VALID are
registered behind their own gate cell, as RA and the selects are, so all of
them leave through one gate cell. At the slow library corner the latest RA
bit then reaches its port 34 ps before WLEN with both paths late, and 61 ps
after it with WLEN's path early, the worst of the 5% derate (30 ps at the
fast corner). The decoder bench now passes each RA bit through one kit
buffer more than WLEN, which with the buffers' loads puts RA 73 ps to
146 ps behind WLEN at the decoder. It gave every row and step at tt,
ss_cold and ff_hot, with unselected peaks of 8 mV, 8 mV and 27 mV.
