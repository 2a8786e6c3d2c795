* ---------------------------------------------------------------------------
* bitcell.spice   one-transistor-one-resistor cell
* ---------------------------------------------------------------------------
.model rram_cell rram r_low=10k r_high=1meg

.subckt bitcell BL WL SL VSS state=1
* cell on the bit line side, so the word line never sees the cell voltage
Ncell BL MID rram_cell state={state}
* W 1.0 um keeps the access resistance near 1 kOhm at sf_hot, hot and at 1.08 V gate drive.
* The drain is 1 um long, the landing of the via stack to the cell. Its
* junction holds MID against the word line's overlap charge, which lifted
* the node and put -0.3 V across a high-resistance cell with a minimum drain.
XMacc MID WL SL VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=1.0p as=0.34p pd=4u ps=2.68u
.ends bitcell
