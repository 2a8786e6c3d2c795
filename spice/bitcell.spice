* ---------------------------------------------------------------------------
* bitcell.spice   one-transistor-one-resistor cell
* ---------------------------------------------------------------------------
.model rram_cell rram r_low=10k r_high=1meg

.subckt bitcell BL WL SL VSS state=1
* cell on the bit line side, so the word line never sees the cell voltage
Ncell BL MID rram_cell state={state}
* W 1.5 um keeps the access resistance near 0.7 kOhm at sf_hot, hot and at 1.08 V gate drive,
* so the cell keeps more of the clamped bit line.
* The drain is 1 um long, the landing of the via stack to the cell. Its
* junction holds MID against the word line's overlap charge, which lifted
* the node and put -0.3 V across a high-resistance cell with a minimum drain.
XMacc MID WL SL VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=1.5p as=0.51p pd=5u ps=3.68u
.ends bitcell
