<!-- ------------------------------------------------------------------------
     README.md   Lovtwin read path
     ------------------------------------------------------------------------ -->
# Lovtwin

Lovtwin is the read path of an embedded resistive non-volatile memory on IHP
SG13G2, for boot and trim storage beside a microcontroller. A 16 by 16 array
of one-transistor-one-resistor cells stores each bit as a complementary pair
on neighbouring bit lines, one cell at 10 kOhm and the other at 1 MOhm. Four
sense channels hold both bit lines of the selected pair at VREF (0.2 V) and
compare the two cell currents directly, so the macro has no reference
column and both lines of a pair share the same wire drop. A read returns a
4-bit word ten clock cycles after its request, at 500 MHz.

## 1 Block diagram

```
 CLK RST_N REQ ADDR[4:0]             VREF
      |                                |
 +----v-----+  RA[3:0], WLEN   +-------v-----------------------------------+
 | read_ctrl|---------------->| row_decoder --WL[15:0]--> array 16 x 16    |
 | (flow    |  SEL0, SEL1     |                           (1T1R)          |
 |  netlist)|---------------->| select delay -> col_mux x4: force, sense, |
 |          |                 |   hold and park gates of each bit line    |
 |          |  EQ_N, SAE, OLE |                                           |
 |          |---------------->| drivers (SAE, OLE through delay cells)    |
 |          |                 |   -> sense_channel x4 (drawn):            |
 +--+----+--+                 |   clamp T, clamp C -> preamp -> latch     |
    |    |                    |   -> D latch -> DOUT[c]                   |
  VALID READY                 | bias (constant gm, start-up) -> clamps    |
                              +-------------------------------------------+
```

The controller is the netlist that the OpenROAD flow routes: `make all`
runs the flow once and converts its final netlist to kit transistors, with
its clock gates, port buffers and resized cells, and without its fillers
and decaps. Every wire between blocks is a pi ladder estimated from the
floorplan of section 6.

## 2 Ports

The macro has the ports given below. Logic levels are VDD and VSS.

| Port        | Direction | Description                                              |
|-------------|-----------|----------------------------------------------------------|
| VDD, VSS    | supply    | 1.08 V to 1.32 V                                         |
| CLK         | input     | 500 MHz clock                                            |
| RST_N       | input     | reset, active low, asserted asynchronously, released on CLK |
| REQ         | input     | read request, sampled on the rising CLK edge             |
| ADDR[4:0]   | input     | word address, sampled with REQ                           |
| VREF        | input     | clamp reference, 0.2 V from a source of 1 kOhm           |
| DOUT[3:0]   | output    | read data, held until the next read                      |
| VALID       | output    | high from E3 of a read, after DOUT has settled, until the next read |
| READY       | output    | high from E9 until a request is taken                    |

RST_N must stay low until at least 1 us after VDD and VREF are stable. The
bias reference and the clamps settle in that time, and the controller
counts clock edges only, so a read made earlier can return a wrong word with
VALID high.

## 3 Read sequence

The edges of a read are given below against the sampling edge E0.

| Time              | Event                                                              |
|-------------------|--------------------------------------------------------------------|
| E0 rising         | RA and WLEN set, VALID and READY lowered, the unselected pair's select falls |
| after E0          | word line up, within 0.6 ns of WLEN; the select, through its delay cell, opens the unselected pair and holds it at VSS |
| E1 (2 ns)         | EQ released                                                        |
| E1 falling (3 ns) | SAE and OLE raised, through two kit delay cells and one in their drivers; DOUT follows the latch |
| E2 (4 ns)         | WLEN lowered; the word line falls in 4 to 8 ns                     |
| E2 falling (5 ns) | SAE and OLE lowered, DOUT held                                     |
| E3 (6 ns)         | EQ set again, VALID raised                                         |
| E8 (16 ns)        | both pairs back on their clamps, every bit line at VREF            |
| E9 (18 ns)        | READY raised, just after the edge                                  |
| E10 (20 ns)       | next request sampled                                               |

The word line falls slowly and the unselected pair never floats across a
word-line edge, so no cell of a read row sees more than 0.25 V in either
polarity. The notes "Read disturb at the word-line edges" and "Unselected
pair taken to VSS while the word line rises" in doc/notes give the causes
and the fixes.

SAE rises on the falling edge after E1, half a cycle later than the edge
itself would give, because at the slow corners the clamps are still
recovering from the bit-line sag of the word-line step. SAE then passes
two kit delay cells in its driver (sg13g2_dlygate4sd3_1 and
sg13g2_dlygate4sd2_1) and OLE one (sg13g2_dlygate4sd2_1), so OLE opens
first, which only shows the old word until the latch decides. EQ is
released at E1, half a cycle before SAE as in a read that senses on an
edge, so the preamplifier has the same time to develop its output. VALID
rises at E3, after DOUT has settled at the slow corner. The flow times the
half-cycle paths at a duty cycle of 50%.

A request is taken only at a rising edge that sees READY high. A request
made while READY is low is refused, not held, so the host must repeat it
once READY is high. READY and the select return are decoded from the
read's cycle counter. Each group of registers (counter, word line and
sense, row address, selects) sits behind one of the kit's clock-gate cells
(sg13g2_lgcp_1), which opens only on the edges where the group changes, so
between reads CLK toggles four gate cells and nothing else.

A reset lowers WLEN, SAE, OLE, VALID and READY at once, sets EQ and
drives both selects low, which parks every pair while the multiplexer
joins each clamp's sense line to its force line, so no clamp loop opens.
Every output is known from the moment RST_N falls. RST_N is released
through two flip-flops on CLK, and the sequence then runs on from its
state after E2, as after a read, with the word line falling. The selects
return at its E8, and the first request is taken at its E10, the tenth
rising edge after RST_N rises. This holds after power-up as well.

## 4 Results

The figures below come from the whole `.ci/run` of commit 7598013 on a
clean clone with an empty HOME, with the sense channel extracted, the
controller as the flow's final netlist and every wire of section 6. It
ended SIGNOFF PASS on signoff/sense_channel.toml. On
signoff/lovtwin.toml every specification row and goal passed and five of
six planted faults were caught; the sixth, the latch slip aimed at the
model at tt, no longer fails its row and is listed in signoff/pending,
so that configuration is not signed off. The schematic-only run of the
path was not repeated on this commit.

| Corner | Words | Access (ns) | Read voltage, least (V) | Peak cell voltage (V) | Supply (uA) |
|---|---|---|---|---|---|
| tt | 8 | 4.581 | 0.1834 | 0.2099 | 787.6 |
| ss_cold | 8 | 5.478 | 0.1752 | 0.2065 | 584.6 |
| ff_hot | 8 | 4.155 | 0.1881 | 0.2149 | 1098.1 |
| sf_hot | 8 | 4.999 | 0.1775 | 0.2081 | 838.1 |
| fs_cold | 8 | 5.031 | 0.1801 | 0.2117 | 640.0 |

The supply current is specified at typical only. The ten path samples at
tt read all eight words, with an access time of 4.570 ns to 4.595 ns, a
read voltage of 0.170 V to 0.179 V (least of the two cells), a peak cell
voltage of 0.214 V to 0.221 V and a supply current of 776.7 uA to 812.7
uA, two samples over 800 uA, which the nominal supply row does not judge
(signoff/pending, supply_budget).

Against the `.ci/run` of commit aac0ba1, SAE now rises on E1 falling
through two delay cells and the access device is 1.5 um wide (note "Read
voltage too close to its floor for mismatch"), which lifted the read
voltage at ss_cold from 0.155 V to 0.175 V and cost 1.4 ns of access time
there (4.10 ns to 5.48 ns, against the 6 ns row). The access-time stretch
goal of 3 ns at tt is missed at 4.58 ns. The model's access time is
4.588 ns at tt, 0.15% from the path.

### Supply current by part

`make supply` on commit aac0ba1 ran the path bench at tt with a supply for
each part: the top-level blocks apart, and the sense channel split into
its clamps, preamplifier, latch and output stage, on its schematic with
its leaves extracted. The bench's CLK driver, an sg13g2_buf_4 fed by a
sine source on a supply of its own, drives the controller's CLK input.
Its row is the whole current of that supply, the driver's own current
included, so it is more than the charge that the CLK pin takes, which no
run has measured alone. Each figure is the average over the same 60 ns as
idd_ua, the two patterns within the range shown.

| Part | Current at tt (uA) |
|---|---|
| Controller, on VDD | 233.1 to 233.2 |
| Bench's CLK driver, its own current included | 28.0 |
| Clamps, eight (OTA and cascode) | 85.7 |
| Preamplifiers, four, with the eight 12 uA bleeds | 355.8 to 356.1 |
| Control-line and select drivers, with the wires they charge | 33.6 |
| Decoder | 20.0 to 20.1 |
| Bias | 6.1 |
| Latches, four | 17.2 to 17.5 |
| Output stages, four | 8.8 to 9.6 |
| Multiplexers, four | 2.0 |
| All on VDD | 763.0 |
| All with the bench's CLK driver | 791.0 |

Against the plan's section 5 the controller takes 233 uA on VDD, 261 uA
with the bench's CLK driver, of its 270 uA, the clamps and preamplifiers
442 uA of 425 uA, the bias, decoder, multiplexers, latches and output
stages 55 uA of 40 uA, and the drivers with the wires 34 uA of 30 uA: 763
uA on VDD, or 791 uA with the CLK driver, against 765 uA.

The same deck with one supply gave 765.8 uA in the whole `.ci/run` of
commit aac0ba1, on the channel extracted whole. The wires draw no supply
of their own: their charge is in the parts that drive them. From the wire
table of section 6, EQ_N, SAE and OLE (65 fF to 68 fF each) take about 4
uA each at one read every 20 ns, the selects under 1 uA each and the X and
S wires of the parked pairs about 2 uA in all, about 15 uA, within the
drivers' and clamps' shares. The supply row holds the current on VDD only,
and the CLK driver's 28.0 uA is not part of it (signoff/pending,
supply_budget).

The wires, the hardened controller and the delay cells that recovered the
read voltage moved the read voltage at ss_cold and the access time at tt
as section 6 gives step by step: the read voltage ends 0.8 mV over where
it stood without them, 5 mV over its floor, and the access time at tt
0.36 ns later, past its stretch goal.

### Channel-level read

The channel-level read bench (bench/channel_read.sp) holds the read
voltage of both clamps of one channel, at a fraction of a path run, so
that it can be judged under mismatch in CI. It carries channel 0's four
bit lines over all 16 rows with their access devices and wire loads
(spice/array_channel0.spice, written by the array generator, with the
other channels' access gates on each word line), the whole decoder, the
multiplexer with its select delay cell, the channel's X and S wires, the
bias with VREF through 1 kOhm and the three bus wires, and the extracted
sense channel. RA, WLEN, the selects, EQ_N, SAE and OLE leave the
controller's own gate cells, registers and port buffers, copied by hand
from the flow's final netlist of the controller of commit 1dbaf2f, and
pass the top level's drivers, delay cells and wires. The launch edges of
WLEN, EQ_N and SAE are set in one block at the top of the deck, and follow
the controller that raises SAE and OLE at E1 falling (commit 7e87e11). The
bench reads word 31 (row 15, C cell low) against its inverse and then word
14 (row 7, T cell low) on a line whose other cells all hold the low
resistance, the path bench's second pattern on channel 0. It prints the
read voltage of each read at SAE rising on the channel's own pin, and the
number of reads whose DOUT is right.

The lower of its two reads agrees with the path's least read voltage on
both controllers, as given below. On the controller of section 4 (SAE at
E1 rising) the path column is the whole `.ci/run` of commit aac0ba1 and
the bench column `signoff sim signoff/lovtwin.toml channel_read --corner
CORNER --at temp=T --at vref=0.2 --samples 0` on commit 3294d8f, at each
corner's own temperature. For SAE at E1 falling, the bench and rows of
commit 5becf25 were added to a copy of commit 1dbaf2f, which holds that
controller and the redrawn clamp, the copy was built whole, and the path
and the bench were each run there with `signoff sim --corner CORNER
--samples 0`. Every run has the sense channel extracted.

| Corner | SAE at E1 rising: path, least (V) | bench (V) | difference (mV) | SAE at E1 falling: path, least (V) | bench (V) | difference (mV) |
|---|---|---|---|---|---|---|
| tt | 0.1718 | 0.1718 | -0.1 | 0.1791 | 0.1802 | +1.1 |
| ss_cold | 0.1552 | 0.1551 | -0.1 | 0.1677 | 0.1678 | +0.1 |
| ff_hot | 0.1811 | 0.1817 | +0.5 | 0.1839 | 0.1848 | +0.9 |
| sf_hot | 0.1605 | 0.1603 | -0.3 | 0.1705 | 0.1712 | +0.7 |
| fs_cold | 0.1645 | 0.1633 | -1.1 | 0.1749 | 0.1758 | +0.8 |

The same was done on a copy of commit 789f7b0, which adds the access
device 1.5 um wide and the scaled word-line driver to that controller,
with the bench and rows of commit 684272b (whose array slice takes the
access device from the bitcell). The bench again agrees within 2 mV.

| Corner | Path, least (V) | Bench, least (V) | Difference (mV) |
|---|---|---|---|
| tt | 0.1833 | 0.1847 | +1.3 |
| ss_cold | 0.1718 | 0.1715 | -0.2 |
| ff_hot | 0.1882 | 0.1893 | +1.1 |
| sf_hot | 0.1756 | 0.1758 | +0.2 |
| fs_cold | 0.1793 | 0.1796 | +0.3 |

With SAE at E1 rising the path's least read voltage is word 14 on a line
of low-resistance cells, not word 31. With SAE at E1 falling it stays
there at ss_cold, and moves to word 31 read after another read at the
other corners (on channels 1 and 2 at tt, ff_hot and fs_cold). The bench
reads word 31 on channel 0 as the first read after reset, 0.7 mV to 1.1 mV
over that least. Row 15 on a line of low-resistance cells read 2 mV to 3
mV under the path's least with SAE at E1 rising, a case that neither bench
reads (note "Channel-level read against the path", signoff/pending).

The rows of the bench gave the figures below at ss_cold, each from one
`signoff sim signoff/lovtwin.toml channel_read --corner ss_cold --at
temp=-40,105 --samples 10`, extracted channel, on commit 3294d8f (SAE at
E1 rising), on the copy of commit 1dbaf2f (SAE at E1 falling, redrawn
clamp) and on the copy of commit 789f7b0 (wider access device as well).

| Row | Limit | SAE at E1 rising | SAE at E1 falling | Wider access device |
|---|---|---|---|---|
| read_voltage_target | at least 0.174 V, nominal, -40 C and 105 C | 0.1551 V and 0.1535 V, missed | 0.1678 V and 0.1660 V, missed | 0.1715 V and 0.1702 V, missed |
| read_voltage_mismatch | 0.15 V to 0.25 V, 10 samples at each temperature | 0.1419 V to 0.1668 V, 11 reads of 40 under 0.15 V, missed | 0.1525 V to 0.1774 V, met | 0.1560 V to 0.1813 V, met |
| read_voltage_vref | 0.15 V to 0.25 V, VREF 0.196 V and 0.204 V | 0.1503 V at least, met | 0.1627 V at least, met | 0.1668 V at least, met |
| read_channel | 2 reads in every sample | 2 in all 20 samples | 2 in all 20 samples | 2 in all 20 samples |

On commit 5becf25 alone, whose bench raises SAE at E1 falling over the
earlier clamp, the same command gave 0.1670 V and 0.1655 V nominal and 2
reads of 40 under 0.15 V (0.1473 V at -40 C and 0.1495 V at 105 C, both in
sample 5), the VREF rows at least 0.1621 V and every read right.

With the wider access device the nominal read voltage stands 2.5 mV to 3.8
mV under the target, so the read margin of review finding R20 is still
open, while every sample clears the floor by 6 mV or more. A run of the
bench took 17 s to 30 s of ngspice time (`Total elapsed time` in its logs,
two runs at a time), 20.3 s to 21.9 s on average over the 26 runs of each
set, or 0.07 to 0.08 reference path runs against the 0.05 of the plan.
Each set of 26 runs took 528 s to 569 s, 1.8 to 2.2 reference runs. The
bench holds about 1,000 PSP devices, 40% of them in the controller's
registers and gate cells, and its 70 ps step sets most of its time points.

## 5 Layout

The sense channel is drawn in Magic Tcl (layout/) with the kit's own device
generators, as three leaves and the channel that places them. The scripts
source their common drawing procedures (shapes, vias, generated devices
and labels) from layout/common.tcl. The channel reads each leaf's bounding
box and pin labels from the leaf's GDS and places the leaves and its wires
from them, so a redrawn leaf takes its connections along, and a leaf that
lacks a label stops the script. `make layout` writes the GDS into
build/layout. The channel is extracted flat into the path, offset, boot
and reset benches, and each leaf into the benches that hold it alone
(decision, loop, startup). The drawn cells are given below, with the
figures of `signoff run signoff/sense_channel.toml` in the whole
`.ci/run` of section 4, SIGNOFF PASS. The latch script
sets the lengths of its logic column's NMOS and PMOS apart (l_logic_n,
l_logic_p) and draws each row at its own finger pitch; at the lengths of
the schematic it draws the same cell as before, and the latch fault of
section 4 draws the PMOS row ten times longer, clean in DRC and LVS.

| Cell          | Size (um)     | Area (um2) | Matching                                                    | DRC | LVS   |
|---------------|---------------|------------|-------------------------------------------------------------|-----|-------|
| clamp         | 27.9 x 13.8   | 384.9      | OTA pair AABBBBAA between end dummies, mirrors paired, cascode and bleed at the centre edge | 0 | match |
| preamp        | 20.4 x 10.3   | 210.8      | T and C interdigitated about one centroid, end dummies, gate stack mirrored about EQ_N | 0 | match |
| sense_latch   | 11.5 x 11.7   | 134.4      | input quad ABBA over BAAB, a dummy at each row end           | 0   | match |
| sense_channel | 78.3 x 26.8   | 2097       | T and C clamps mirrored about the centre line, tap row under them | 0 | match |

The clamp's input pair has a tail strip at each end of its row and a dummy
beyond each, so each drain is two inner strips of 1.52 um2 and no input
device holds the row ends alone. The dummies have gate and both strips on
TAIL, and the schematic lists them. The well reaches 1 um below the row.
The dummies widen the clamp by 0.73 um. The preamplifier's gate stack
runs NDT, INT, EQ_N, INC and NDC from the NMOS row up, with every gate
stub crossing the whole stack, so EQ_N couples to both sides alike, and
OUTP and OUTN run two tracks apart. Its PMOS mirrors are 0.45 um long for
matching (section 8), which widens it by 1.8 um. Together they widen the
channel by 3.3 um, and the outer channels' X and S wires by about 5 um
(section 6).

The loop bench on the
extracted clamp (`signoff sim signoff/lovtwin.toml loop --corner CORNER
--samples 0`), with the farthest channel's wires, gave the figures below
on commit 7d57aec and on commit 3cba163, which redrew the clamp alone,
the worst of both cell states each.

| Figure                  | ss_cold, before | ss_cold, after | ff_hot, before | ff_hot, after |
|-------------------------|-----------------|----------------|----------------|---------------|
| pm_deg (deg)            | 64.86           | 64.57          | 58.19          | 57.77         |
| vbl_sae_mv (mV)         | 42.80           | 42.60          | 24.67          | 24.63         |
| ota_headroom_v (V)      | 0.2901          | 0.2901         | 0.7429         | 0.7429        |
| tail_vds_v (V)          | 0.3705          | 0.3705         | 0.7053         | 0.7053        |

The least margin, at ff_hot in the idle state, fell by 0.42 deg. The
redrawn clamp alone takes 0.34 deg of it (57.85 deg on commit 3cba163
with spice/wires.spice of commit 7d57aec), and the longer wires the rest.

![Sense channel layout](doc/sense_channel_layout.png)

The picture is drawn by `$PYTHON_EXE scripts/layout_png.py
build/layout/sense_channel.gds doc/sense_channel_layout.png`.

## 6 Floorplan

The macro floorplan places the array with the row decoder on its left
edge, the four column multiplexers under the array at its column pitch,
and the four drawn sense channels in a row below them. The bias stands at
the east end of the channel row and the controller beside the decoder.
scripts/floorplan.py builds it from the drawn cells' GDS, the die of the
controller's flow run (read from its DEF) and the netlists of the undrawn
blocks, and writes the top-level wires into spice/wires.spice, which
`make` regenerates and spice/lovtwin.spice instantiates on every net
between blocks. `make floorplan` draws the picture below and prints both
tables.

![Macro floorplan](doc/plots/floorplan.png)

The blocks are given below. A drawn size comes from the cell's GDS, or
for the controller from the die of the flow run that `make all` makes. A
budgeted size is the device area of the block's netlist times 3.22, the
ratio of the three drawn leaves' area to their own device area. Each MOS
finger counts with 0.34 um of diffusion on either side, each MIM plate
with a 1 um margin outside the factor, and kit cells, the delay cells of
the select and channel drivers among them, at their library size.

| Block | Size (um) | Area (um2) | Source | Basis |
|---|---|---|---|---|
| sense_channel (x4) | 78.2 x 26.8 | 2097 | drawn | sense_channel layout |
| col_mux (x4) | 8.0 x 8.6 | 69 | budgeted | devices x 3.22 |
| array | 32.0 x 24.0 | 768 | budgeted | 16 x 2 um columns, 16 x 1.5 um rows |
| row_decoder | 44.1 x 24.0 | 1058 | budgeted | devices x 3.22, at the row pitch |
| select drivers | 10.6 x 7.6 | 80 | budgeted | kit cells sg13g2_dlygate4sd3_1, sg13g2_or2_1, sg13g2_buf_4, one row for each select |
| read_ctrl | 99.1 x 99.1 | 9817 | drawn | die of the flow run, CORE_UTILIZATION 30 |
| channel drivers | 20.2 x 3.8 | 76 | budgeted | kit cells sg13g2_buf_4, sg13g2_dlygate4sd2_1, sg13g2_buf_8, sg13g2_dlygate4sd2_1, sg13g2_buf_2 in one row |
| bias | 43.7 x 43.7 | 1909 | budgeted | devices x 3.22, MIM plates with 1 um margins |
| macro outline | 364.4 x 130.9 | 47690 | | bounding box of the blocks |

The channels abut in pairs, with a lane of 2 um between channels 1 and 2
where the control lines drop to a strip under the row, since the
channel's EQ_N, SAE and OLE pins lie on its south edge. The bias lines
enter the channels' own Metal4 buses at channel 3 and run through all
four channels on them. The flow places the controller's pins by
flow/io.tcl on the edges that the floorplan assumes: RA, WLEN, SEL0 and
SEL1 on its east edge against the decoder and the select drivers, EQ_N,
SAE and OLE on its south edge against the channel drivers, and the
macro's own pins on its west edge.

The wires are given below, with R to the farthest load. Each length is
Manhattan between the pins, along a trunk with a stub to each load where
one driver has four loads. R uses the typical sheet resistance of the
kit's Magic extraction rules (88 mOhm a square for Metal2 to Metal5) at a
width of 0.2 um, and C is 0.2 fF/um, placed with the kit's cparasitic as
in the array. Each wire is a pi ladder whose sections keep its two-port
within 1% of the distributed line at 1 GHz, which one section does for
every wire here. The channels' bias buses (0.3 um) add resistance only,
because their capacitance is in the channel's extraction. Vias and the
high-resistance metal corner, 17% to 23% above typical, are left out.

| Net | Subcircuit | From | To | Length (um) | Layer | R (Ohm) | C (fF) |
|---|---|---|---|---|---|---|---|
| XT0 | wire_xt0 | mux0 | channel0 | 119.3 | Metal3 | 52.5 | 23.9 |
| ST0 | wire_st0 | mux0 | channel0 | 120.7 | Metal3 | 53.1 | 24.1 |
| XC0 | wire_xc0 | mux0 | channel0 | 103.6 | Metal3 | 45.6 | 20.7 |
| SC0 | wire_sc0 | mux0 | channel0 | 102.2 | Metal3 | 45.0 | 20.4 |
| XT1 | wire_xt1 | mux1 | channel1 | 49.1 | Metal3 | 21.6 | 9.8 |
| ST1 | wire_st1 | mux1 | channel1 | 50.5 | Metal3 | 22.2 | 10.1 |
| XC1 | wire_xc1 | mux1 | channel1 | 33.4 | Metal3 | 14.7 | 6.7 |
| SC1 | wire_sc1 | mux1 | channel1 | 32.0 | Metal3 | 14.1 | 6.4 |
| XT2 | wire_xt2 | mux2 | channel2 | 33.4 | Metal3 | 14.7 | 6.7 |
| ST2 | wire_st2 | mux2 | channel2 | 32.0 | Metal3 | 14.1 | 6.4 |
| XC2 | wire_xc2 | mux2 | channel2 | 49.1 | Metal3 | 21.6 | 9.8 |
| SC2 | wire_sc2 | mux2 | channel2 | 50.5 | Metal3 | 22.2 | 10.1 |
| XT3 | wire_xt3 | mux3 | channel3 | 103.6 | Metal3 | 45.6 | 20.7 |
| ST3 | wire_st3 | mux3 | channel3 | 102.2 | Metal3 | 45.0 | 20.4 |
| XC3 | wire_xc3 | mux3 | channel3 | 119.3 | Metal3 | 52.5 | 23.9 |
| SC3 | wire_sc3 | mux3 | channel3 | 120.7 | Metal3 | 53.1 | 24.1 |
| SEL0 | wire_sel0 | select drivers | mux0 to mux3 | 64.7 | Metal3 | 27.4 | 12.9 |
| SEL1 | wire_sel1 | select drivers | mux0 to mux3 | 62.6 | Metal3 | 27.2 | 12.5 |
| EQ_N | wire_eq_n | channel drivers | channel0 to channel3 | 351.3 | Metal5 | 101.3 | 70.3 |
| SAE | wire_sae | channel drivers | channel0 to channel3 | 344.8 | Metal4 | 99.1 | 69.0 |
| OLE | wire_ole | channel drivers | channel0 to channel3 | 337.2 | Metal3 | 101.0 | 67.4 |
| VREF | wire_vref | bias | channel3 to channel0 | 4.2 + 312.6 bus | Metal4 | 93.5 | 0.8 |
| VBP | wire_vbp | bias | channel3 to channel0 | 4.2 + 312.6 bus | Metal4 | 93.5 | 0.8 |
| VBN | wire_vbn | bias | channel3 to channel0 | 4.2 + 312.6 bus | Metal4 | 93.5 | 0.8 |
| RA0 | wire_ra0 | read_ctrl | row_decoder | 2.0 | Metal3 | 0.9 | 0.4 |
| RA1 | wire_ra1 | read_ctrl | row_decoder | 2.0 | Metal3 | 0.9 | 0.4 |
| RA2 | wire_ra2 | read_ctrl | row_decoder | 2.0 | Metal3 | 0.9 | 0.4 |
| RA3 | wire_ra3 | read_ctrl | row_decoder | 2.0 | Metal3 | 0.9 | 0.4 |
| WLEN | wire_wlen | read_ctrl | row_decoder | 2.0 | Metal3 | 0.9 | 0.4 |
| SEL0 in | wire_ctrl_sel0 | read_ctrl | select drivers | 2.0 | Metal3 | 0.9 | 0.4 |
| SEL1 in | wire_ctrl_sel1 | read_ctrl | select drivers | 2.0 | Metal3 | 0.9 | 0.4 |
| EQ_N in | wire_ctrl_eq_n | read_ctrl | channel drivers | 0.6 | Metal2 | 0.3 | 0.1 |
| SAE in | wire_ctrl_sae | read_ctrl | channel drivers | 0.6 | Metal2 | 0.3 | 0.1 |
| OLE in | wire_ctrl_ole | read_ctrl | channel drivers | 0.6 | Metal2 | 0.3 | 0.1 |
| DOUT0 | wire_dout0 | channel0 | macro edge | 2.1 | Metal2 | 0.9 | 0.4 |
| DOUT1 | wire_dout1 | channel1 | macro edge | 2.1 | Metal2 | 0.9 | 0.4 |
| DOUT2 | wire_dout2 | channel2 | macro edge | 2.1 | Metal2 | 0.9 | 0.4 |
| DOUT3 | wire_dout3 | channel3 | macro edge | 2.1 | Metal2 | 0.9 | 0.4 |

The X and S wires of the outer channels run about 104 um to 121 um,
because each channel is 78.3 um wide while its multiplexer spans 8 um of
array. Folding each channel to half its width, in the same row, would
bring the longest to about 56 um. Stacking the channels in two rows of
two, with the lower pair reached through a lane between the upper pair,
leaves it at about 103 um, so folding is the arrangement that shortens them. Neither is
drawn.

The read voltage at ss_cold and the access time at tt, which hold the
least margin, moved as below as the wires and the hardened controller
came in. Each step is a path run on the extracted channel (`signoff sim
signoff/lovtwin.toml path --corner CORNER --samples 0`) on the commit
named, one corner at a time, except the two whole `.ci/run`s on a
clean clone; the last line is the final `.ci/run` of section 4.

| Step | Commit | Read voltage at ss_cold, least (V) | Access time at tt (ns) |
|---|---|---|---|
| Multiplexer's park gates, no wires, Yosys map of the controller | 06d5d09 | 0.1544 | 2.923 |
| Wires of the floorplan | d326fd4 | 0.1494 | 2.971 |
| Controller from the flow's final netlist, a gate cell on every register | 1e692f9 | 0.1475 | not run |
| SAE and OLE through a kit delay cell (sg13g2_dlygate4sd2_1) | 8f23d31 | 0.1533 | not run |
| Whole `.ci/run`, pins placed by flow/io.tcl | 31f97dc | 0.1530 | 3.276 |
| Select delay cell sg13g2_dlygate4sd3_1, path bench at reltol 2e-3 | c9faffc | 0.1552 | not run |
| Whole `.ci/run` (section 4) | aac0ba1 | 0.1552 | 3.280 |

The wires took 5 mV of read voltage at ss_cold. The lowest reads are on
channels 0 and 3, whose X and S wires are the longest (0.1494 V and
0.1499 V, against 0.153 V to 0.157 V on channels 1 and 2). A run with only
the X wires (the S wires set to nothing in a copy) read 0.1524 V, so the X
wires take about 2 mV and the S wires about 3 mV. The S wire lies in the
clamp's feedback path behind the sense gate, and the X wire loads the bit
line that the clamp must recover before SAE. The hardened controller took
2 mV more, since its gate cells and port buffers bring the word line up
later against SAE. The delay cell on SAE gave back 6 mV, at 0.25 ns of
access time at ss_cold and 0.1 ns at tt, and the longer select delay 2 mV
(notes "Read voltage under its floor with the top-level wires" and
"Unselected pair taken to VSS while the word line rises"). The access
time at tt went from 2.923 ns to 3.280 ns, past the stretch goal of
3 ns: the wires take 0.05 ns, the SAE delay cell 0.1 ns, and the hardened
controller's gate cells and port buffers, in front of WLEN and SAE alike,
the rest. The specification's access row, 6 ns at every corner, holds.

## 7 Crossings

`make crossings` ran the shortest bench of each block once at eight
corners that cross the specification's ranges, with the drawn cells
extracted, on the benches of commit 7af7f9f, before the top-level wires
and the hardened controller; it has not been run again on this design. doc/crossings.rst holds every figure, with the sign-off
command's verdict on each row. Every binding row was met at every crossing.
The thinnest figures are given below.

| Figure              | Worst crossing | Value     | Limit            |
|---------------------|----------------|-----------|------------------|
| read voltage        | ss_hot         | 0.153 V   | at least 0.15 V  |
| phase margin        | ff_cold_hv     | 59.8 deg  | at least 55 deg  |
| access time         | ss_cold_bcs    | 3.54 ns   | at most 6 ns     |
| decision time       | ss_cold_bcs    | 0.82 ns   | at most 1.5 ns   |
| word-line delay     | ss_hot         | 0.534 ns  | at most 0.6 ns   |
| peak cell voltage   | ff_hot_wcs     | 0.212 V   | at most 0.25 V   |

The supply current (880 to 927 uA at the fast and hot crossings) and the
access-time stretch goal (3.5 ns at the slow ones) are specified at typical
only, so the report prints them as missed there without any row failing.

## 8 Mismatch

The offset row holds 3 sigma of the input-referred offset about its mean
within 4 uA over 40 samples at tt. A 40-sample sigma is known only to about
11%, so the plan budgets a sigma of at most 1.0 uA at every corner, which
keeps the row met under any draw. The offset deck holds one channel with
20 kOhm cells, extracted flat, and finds the flip point by six bisection
steps over 12 uA (0.19 uA resolution).

`make mismatch` runs the offset deck under seed 7 with 200 samples at tt
and 40 at ss_cold and at ff_hot, and the path with 30 samples at tt and
30 at ss_cold. Its offset part was run on commit 4bc4412, which holds the
resized preamplifier but not yet the clamp's end dummies or the later
controller, as the target's commands, with `-j 2` at tt and `-j 1` at
each of the other corners, two runs at a time. The offset row's own run
under the sign-off draw on that commit is given with them, and the row's
run in the whole `.ci/run` of section 4 below it. Every sample of these
runs gave a figure.

| Run | Corner | Samples | Mean (uA) | Sigma (uA) | 3 sigma about the mean (uA) | Worst sample (uA) |
|---|---|---|---|---|---|---|
| Offset row, sign-off draw | tt | 40 | 0.31 | 1.05 | -2.83 to 3.46 | 3.47 |
| `make mismatch`, seed 7 | tt | 200 | 0.27 | 1.08 | -2.97 to 3.51 | 3.09 |
| `make mismatch`, seed 7 | ss_cold | 40 | 0.20 | 1.03 | -2.90 to 3.29 | 2.53 |
| `make mismatch`, seed 7 | ff_hot | 40 | 0.22 | 1.09 | -3.06 to 3.50 | 2.72 |

On commit 7d57aec, before the preamplifier was resized, the sign-off draw
gave a mean of -0.16 uA and a sigma of 1.20 uA at tt (-3.77 uA to 3.45 uA),
and 200 samples of seed 7 on commit 7af7f9f a sigma of 1.15 uA. The sigma
at tt is now under its old value under both draws, but it stays over the
budget of 1.0 uA at every corner, and the mean has moved to about +0.2 uA
to +0.3 uA, which the row's 3-sigma limits carry (signoff/pending,
offset_budget).

The offset was broken down by device group first (note "Offset by device
group"). On the schematic at tt, with 0.85 uA in all, the preamplifier's
PMOS diodes and copies gave 0.49 uA, its NMOS mirrors 0.46 uA, the clamp
OTA's mirrors 0.45 uA, the latch 0.28 uA, and the OTA input pair and the
bleed sinks 0.16 uA each. The extracted channel gives about 1.4 times the
schematic's sigma, because the wiring roughly halves the preamplifier's
gain at SAE. The plan's fourfold mirror area lost that gain outright (note
"Larger preamplifier mirrors lost the gain at SAE"), so the PMOS mirrors
were lengthened from 0.3 um to 0.45 um at the same width and the NMOS
copies widened from 2.5 um to 2.7 um to hold the outputs' common mode. In
the layout, OUTP and OUTN run two tracks apart (4.3 fF between them in the
preamplifier cell before, 1.7 fF now), and the gate stack is mirrored about
EQ_N with every gate stub crossing the whole stack. The bleed sinks were
left at their size, as they hold 4% of the variance.

The redrawn cell on its own (commit 4bc4412) drew 5 uA more at tt in the
path, without any bias current raised. The NMOS copies, 8% wider against
their diodes, draw more through the EQ switches while the outputs are
precharged: one channel in the offset deck on its schematic draws 91.22 uA
between reads at tt against 89.97 uA before. The decision time stayed at
0.85 ns at worst (ss_cold), since its deck holds the latch alone.

The attempts, each the offset row's run on the extracted channel at tt
under the sign-off draw (`signoff sim signoff/lovtwin.toml offset --corner
tt --samples 40 -j 2`), are given below.

| Attempt | Mean (uA) | Sigma (uA) | 3 sigma about the mean (uA) |
|---|---|---|---|
| Landed preamplifier, commit 7d57aec | -0.16 | 1.20 | -3.77 to 3.45 |
| PMOS 0.45 um, NMOS copies 2.7 um, OUTP and OUTN apart, stack mirrored | 0.34 | 1.03 | -2.75 to 3.42 |
| The same with every gate stub across the stack (commit 4bc4412) | 0.31 | 1.05 | -2.83 to 3.45 |

The second and third ran the deck at reltol=5e-4, under which sample 38
stopped on the third (note "Offset bench stopped on one mismatch sample");
its figure is the deck's at 2e-4.

The path part of `make mismatch` was not run on this design; the ten
path samples at tt of section 4 are its latest figures under mismatch.
## 9 Run cost

The whole `.ci/run` of commit aac0ba1, on a clean clone with an empty HOME
on a machine of 8 cores with no other simulation running, took 132.6 CPU
minutes (131.4 user and 1.2 system, from the shell's `time`) and 20.2
minutes wall, and ended SIGNOFF PASS on both configurations.

The plan's section 6 counts the run cost in reference path runs: the
path deck of commit cc3b600 at tt, timed on the same machine. That deck,
run alone through `signoff sim` in a checkout of cc3b600, took 258 s
before this run and 289 s just after the first whole `.ci/run` of the
hardened path. The whole run is therefore 27.5 to 30.8 reference path
runs against the budget of 23, and it stays listed as missed in
signoff/pending (ci_run_budget).

The table below gives each bench's runs with the elapsed minutes that each
ngspice run printed in its own log (`rusage all`), summed by
`scripts/run_cost.py build/signoff/lovtwin build/signoff/sense_channel
--reference LOG` against the 289 s reference. Those are wall minutes of
each run, so they include any wait for a shared core. The model and flow
benches count their own CPU time (the `CPU seconds` and `flow_cpu_min`
lines of their logs); the logic benches print no time and take about half
a minute each.

| Configuration | Part | Bench | Runs | Minutes | Per run | Reference runs |
|---|---|---|---|---|---|---|
| lovtwin | fault bias_startup_disabled | startup | 10 | 0.7 | 0.07 | 0.14 |
| lovtwin | fault bias_startup_size_swap | startup | 10 | 0.7 | 0.07 | 0.15 |
| lovtwin | fault clamp_comp_on_source | loop | 10 | 2.5 | 0.25 | 0.52 |
| lovtwin | fault latch_logic_pmos_long | decision | 5 | 0.7 | 0.14 | 0.15 |
| lovtwin | fault latch_logic_pmos_long_model | model (own CPU count) | 1 | 1.2 | 1.21 | 0.25 |
| lovtwin | fault ctrl_reconnect_at_e2 | logic | 1 | about 0.5 | | about 0.1 |
| lovtwin | spec | boot | 5 | 8.7 | 1.73 | 1.80 |
| lovtwin | spec | decision | 5 | 0.7 | 0.14 | 0.15 |
| lovtwin | spec | decoder | 5 | 1.3 | 0.25 | 0.26 |
| lovtwin | spec | loop | 10 | 2.2 | 0.22 | 0.45 |
| lovtwin | spec | offset | 40 | 7.1 | 0.18 | 1.47 |
| lovtwin | spec | path | 15 | 91.7 | 6.11 | 19.03 |
| lovtwin | spec | reset | 2 | 3.1 | 1.57 | 0.65 |
| lovtwin | spec | startup | 10 | 0.7 | 0.07 | 0.14 |
| lovtwin | spec | model (own CPU count) | 5 | 5.5 | 1.11 | 1.15 |
| lovtwin | spec | flow (own CPU count) | 1 | 1.5 | 1.48 | 0.31 |
| lovtwin | spec | logic | 1 | about 0.5 | | about 0.1 |
| sense_channel | spec | decision | 5 | 0.8 | 0.15 | 0.16 |
| all | | | | about 130 | | about 27 |

The path takes about 70% of the run. A path run took 6.1 minutes in the
run, with the path's fifteen runs sharing the 8 cores with each other.
Timed as a pair on an otherwise idle machine after the run, with the same
ngspice and .spiceinit, the path deck of this commit at tt took 229 s
against 207 s for the reference deck, 1.10 reference runs against the
plan's 0.95 (signoff/pending, path_run_budget). The attempts to lighten
it, and the one taken back, are in note "Path bench too slow for the
run-cost budget". The controller's clock edges set the time points and
Newton iterations of the whole deck, and every iteration evaluates all of
its 1,991 PSP devices, 906 of them in the hardened controller.

## 10 Use

The main job reads eight words at typical and prints the words read
correctly and the access time:

    make read

`make all` runs the controller through the flow once. The path, boot and
model benches simulate the flow's final netlist as kit transistors, with
its clock tree, clock gates, port buffers and resized cells, and without
its fillers.

The tests run with the command below. It lints and compiles the
controller, the read-path model and their benches in Verilator and Icarus,
then runs the Python tests (netlist converter, array generator, floorplan,
report and flow scripts, and the model's margin sweep).

    make test

Other targets run one part alone, outside CI unless `signoff run` calls
the same script.

| Target          | Runs                                                                    |
|-----------------|-------------------------------------------------------------------------|
| `make logic`    | controller testbench in Verilator and Icarus, and the Icarus reset test  |
| `make model`    | model bench at typical: block decks, parameters, model reads and sweep  |
| `make flow`     | controller through the stock OpenROAD flow at 500 MHz, into build/flow   |
| `make floorplan`| floorplan picture and its block and wire tables (section 6)              |
| `make supply`   | path bench at tt with a supply for each part (section 4)                 |
| `make noise`    | channel noise estimate at typical from .noise                            |
| `make crossings`| block benches at eight crossing corners, into doc/crossings.rst          |
| `make mismatch` | 200 offset and 30 path samples under seed 7 (section 8)                  |

## 11 Tools

The project needs the sign-off command `signoff`, which runs the benches at
every corner and mismatch sample and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. It also
needs ngspice, OpenVAF, xschem, Magic, Netgen, KLayout, Yosys with
read_slang, Verilator, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts
under FLOW_HOME, and the IHP SG13G2 kit under PDK_ROOT. `.ci/run` builds
everything from source, runs the tests and `signoff run` on each
configuration in signoff/. scripts/floorplan.py reads the drawn cells' GDS
through KLayout's Python module. The floorplan picture and the curves of
scripts/datasheet_plots.py are drawn with matplotlib from PyPI, which CI
does not need.

Items not met or not built yet are listed in signoff/pending, which CI
prints. The datasheet is doc/datasheet.rst.
