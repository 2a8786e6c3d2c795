Read disturb at the word-line edges
===================================

The first circuit put 0.50 V across a high-resistance cell of row 0 for
about 0.8 ns after E2 (path bench at tt), and 0.39 V to 0.54 V over the
corners. The path bench printed it as vpeak_v with no limit, and the
open items put it down to clamp overshoot, which adds only about 45 mV.

Cause: each word-line edge couples into the node between a cell and its
access device (MID) through the device's overlap capacitance and channel
charge. A low-resistance cell empties MID in picoseconds, a 1 MOhm cell
holds it for about 1 ns. The word line fell in 80 ps, which left MID at
-0.26 V under a bit line at 0.2 V. The rising edge lifted MID by about
0.22 V, and the multiplexer's opening pulled the floating unselected line
to 0.09 V first, so its high-resistance cell saw -0.32 V. Trial decks of
one cell with its bit line held at 0.2 V, not kept in the project, put
numbers on both edges: a linear 5 ns fall left no excursion and a 3 ns
fall about 0.23 V, while a 0.2 ns rise, which the 0.6 ns word-line budget
allows, lifted MID by 0.28 V at ss_cold with a minimum drain.

Fix, in five parts:

1. The word-line driver's pull-down is a 0.15/2 um NMOS, so the line
   falls in 4 to 8 ns while the PMOS keeps the rise within its budget.
2. The access device's drain is 1 um long (the landing of the via stack to
   the cell). Its junction takes the overlap charge, and the rising edge
   now lifts MID by 0.13 V to 0.18 V.
3. The select line of the unselected pair falls through a kit delay cell,
   so that pair leaves its clamp only once the word line is up and never
   floats across the rising edge. Opening it before the edge let its line
   float, and opening it at E0 falling left the clamps carrying both
   pairs for 0.7 ns, which made them overshoot to 0.24 V at ff_hot when
   the extra current stopped.
4. While a pair is unselected, a 0.5 um NMOS per bit line holds it at VSS,
   so no line floats across the falling edge either. The select inverters
   are skewed so that the hold switch turns on only after the force gate
   is off.
5. The controller reconnects the unselected pair at E8 instead of E2,
   after the slow fall at every corner.

The enable path of the decoder got two more inverters, because a glitch
on the old row's word line, which the fast pull-down used to clear, would
now last nanoseconds. The bleed of each clamp went from 8 uA to 12 uA,
which shrinks the sag when a low-resistance cell turns on and keeps the
read voltage at SAE clear of its floor.

The path bench now runs to the E0 after its last read and the row
cell_peak_voltage holds vpeak_v to 0.25 V. The path bench at tt gives
0.209 V (schematic, `signoff sim signoff/lovtwin.toml path --corner tt`).
