* ---------------------------------------------------------------------------
* bitcell.spice   one-transistor-one-resistor cell
* ---------------------------------------------------------------------------
.model rram_cell rram r_low=10k r_high=1meg

.subckt bitcell BL WL SL VSS state=1
* cell on the bit line side, so the word line never sees the cell voltage
Ncell BL MID rram_cell state={state}
* W 1.0 um keeps the access resistance near 1 kOhm at sf_hot, hot and at 1.08 V gate drive
XMacc MID WL SL VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends bitcell
