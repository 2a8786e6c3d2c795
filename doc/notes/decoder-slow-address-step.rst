Decoder slow on the step from address 15 to 0
=============================================

The first sizing of the row decoder brought the far end of the word line to
90% in 0.506 ns at ss_cold, against a budget of 0.6 ns with too little
room. The worst case was the step from address 15 to 0, where every RA bit
falls and the edge passes through the address inverters before the
predecoders.

Cause: address inverters and predecode gates too small for the eight
predecode lines and their wire.

Fix: larger address and predecode inverters and two-finger word-line
drivers. The decoder bench gives 0.479 ns at ss_cold (schematic).
