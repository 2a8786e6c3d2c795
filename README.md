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
 CLK REQ ADDR[4:0]        VREF
      |                    |
 +----v-----+  RA[3:0] +---v---------------------------------------------+
 | read_ctrl|--WLEN--->| row_decoder --WL[15:0]--> array 16 x 16 (1T1R)  |
 |  (logic) |--SEL0/1->| select delay -> col_mux x4: force, sense and    |
 |          |          |   hold gates of each bit line                   |
 |          |--EQ_N, SAE, OLE--> sense_channel x4 (drawn):              |
 +----------+          |   clamp T, clamp C -> preamp -> sense_latch     |
                       |   -> D latch -> DOUT[c]                         |
                       | bias (constant gm, start-up) -> every clamp     |
                       +-------------------------------------------------+
```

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
| VALID       | output    | high from the output-latch close until the next read     |
| READY       | output    | high from E9 until a request is taken                    |

RST_N must stay low until at least 1 us after VDD and VREF are stable. The
bias reference and the clamps settle in that time, and the controller
counts clock edges only, so a read made earlier can return a wrong word with
VALID high.

## 3 Read sequence

The edges of a read are given below against the sampling edge E0.

| Time              | Event                                                              |
|-------------------|--------------------------------------------------------------------|
| E0 rising         | RA and WLEN set, READY lowered, the unselected pair's select line falls |
| about 0.5 ns      | word line up; the delayed select opens the unselected pair and holds it at VSS |
| E0 falling (1 ns) | EQ released                                                       |
| E1 (2 ns)         | SAE and OLE raised, DOUT follows the latch                         |
| E2 (4 ns)         | OLE, SAE and WLEN lowered, VALID raised; the word line falls in 4 to 8 ns |
| E8 (16 ns)        | both pairs back on their clamps, every bit line at VREF           |
| E9 (18 ns)        | READY raised                                                       |
| E10 (20 ns)       | next request sampled                                               |

The word line falls slowly and the unselected pair never floats across a
word-line edge, so no cell of a read row sees more than 0.25 V in either
polarity. The note "Read disturb at the word-line edges" in doc/notes gives
the cause and the fix.

A request is taken only at a rising edge that sees READY high. A request
made while READY is low is refused, not held, so the host must repeat it.
A reset lowers WLEN, SAE, OLE, VALID and READY at once and drives both
selects low, which parks every pair while the multiplexer joins each
clamp's sense line to its force line. RST_N is released through two
flip-flops on CLK, and the sequence then runs on from its state after E2,
as after a read. The selects return at its E8, and the first request is
taken at its E10, the tenth rising edge after RST_N rises. This holds after
power-up as well.

## 4 Results

The figures below come from two runs of the path bench at the five
sign-off corners. The schematic column is `signoff sim
signoff/lovtwin.toml path --schematic` with every block on its SPICE or
xschem netlist. The extracted column is the whole `.ci/run` of commit
7af7f9f on a clean clone with an empty HOME, in which `signoff run
signoff/lovtwin.toml` simulated the sense channel extracted flat from its
layout and every undrawn block on its schematic. For a configuration of
kind models the sign-off table labels every figure "on the schematic", and
the run's notes list the cells that it did not extract, none of which is
drawn. The read voltage is the lower of the two cells read at SAE rising,
the peak cell voltage the largest across any cell of the rows read during
the whole run, and the supply current is specified at typical only.

| Corner | Access (ns) sch. | extr. | Read voltage, least (V) sch. | extr. | Peak cell voltage (V) sch. | extr. | Supply (uA) sch. | extr. |
|---|---|---|---|---|---|---|---|---|
| tt | 2.836 | 2.923 | 0.1763 | 0.1722 | 0.2093 | 0.2077 | 706.3 | 717.4 |
| ss_cold | 3.419 | 3.534 | 0.1611 | 0.1553 | 0.2064 | 0.2042 | - | - |
| ff_hot | 2.573 | 2.636 | 0.1823 | 0.1812 | 0.2143 | 0.2116 | - | - |
| sf_hot | 3.048 | 3.168 | 0.1649 | 0.1598 | 0.2074 | 0.2053 | - | - |
| fs_cold | 3.115 | 3.237 | 0.1696 | 0.1644 | 0.2072 | 0.2058 | - | - |

The final `.ci/run`, of commit 498381d on a clean clone with an empty HOME,
gave the same path figures to the last digit printed, SIGNOFF PASS on both
configurations, and the rows below on the extracted channel, each at its
worst corner.

| Row                 | Limit            | Worst        | Where                      |
|---------------------|------------------|--------------|----------------------------|
| read_all, read_mismatch | 8 words      | 8            | every corner, 10 samples   |
| access_time         | at most 6 ns     | 3.53 ns      | ss_cold                    |
| access_stretch      | at most 3 ns     | 2.92 ns      | tt                         |
| decision_time       | at most 1.5 ns   | 0.84 ns      | ss_cold (latch extracted)  |
| offset              | 3 sigma at most 4 uA | -3.44 uA | tt, 40 samples             |
| read_voltage        | 0.15 V to 0.25 V | 0.155 V      | ss_cold                    |
| clamp_phase_margin  | at least 55 deg  | 62.5 deg     | ff_hot, low-resistance cell (clamp extracted) |
| supply_current      | at most 800 uA   | 717 uA       | tt                         |
| bias_startup        | at most 1 us     | 0.36 us      | ss_cold, 0.1 us ramp       |
| boot_read           | 1 word           | 1            | every corner               |
| decoder rows        | 16               | 16           | every corner               |
| wordline_delay      | at most 0.6 ns   | 0.54 ns      | ss_cold                    |
| cell_peak_voltage   | at most 0.25 V   | 0.212 V      | ff_hot                     |

The same run gave the rows below for the model, the controller benches
and the flow.

| Row                  | Limit             | Result                        | Source                         |
|----------------------|-------------------|-------------------------------|--------------------------------|
| model_reads          | 64 words          | 64 at every corner            | model, parameters from the extracted channel |
| model_reads_typical  | 64 words          | 64 at tt                      | model, the project's row for the model's circuit fault |
| model_access (stretch) | none            | 2.941 ns at tt                | model                          |
| model_access_error_pct | at most 10%     | 0.6% (2.941 ns against 2.923 ns) | model and extracted path    |
| model_margin (stretch) | none            | 11.33 uA at ss_cold, worst    | model sweep, word 30 bit 0 read as 0 at 1 s |
| logic_bench          | 0 failures        | 0                             | Verilator and Icarus           |
| flow_setup_slack     | at least 0 ns     | 0.034 ns (slow corner)        | OpenROAD flow, 5% derate       |
| flow_hold_slack      | at least 0 ns     | 0.137 ns (fast corner)        | OpenROAD flow, 5% derate       |
| flow_violations      | 0                 | 0                             | routing DRC, antenna, slew, capacitance, fanout |

Five planted faults are caught in that run, each a patch under
tests/faults applied to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| clamp_comp_on_source | clamp compensation capacitor on the cascode source in place of its gate, schematic and layout | clamp_phase_margin, -12.0 deg at ff_hot |
| bias_startup_size_swap | start-up detector PMOS with width and length exchanged | bias_startup, no settling at any run |
| latch_logic_pmos_long | latch logic PMOS drawn at l = 1.3 um in place of 0.13 um, layout and schematic | decision_time, 2.33 ns at ss_cold |
| latch_logic_pmos_long_model | the same patch | model_reads_typical, 1 word of 64 at tt |
| ctrl_reconnect_at_e2 | controller reconnects the unselected pair at E2 | logic_bench, 14456 failures |

with preamp_outn_via2_missing (LVS of the preamplifier) in
signoff/sense_channel.toml. The latch fault is the circuit fault that moves
the model: in the fault's own model run at tt, on the patched copy in the
same sign-off run, the model reads 1 word of 64 and its access time goes
from 2.941 ns to 4.242 ns, since the model takes its latch delays from the
same drawn latch and loses each decision still pending when SAE falls. Its
margin moves only from 12.54 uA to 12.60 uA, since the latch lies outside
the current margin. The slips tried before it are in the design review's
row R9.

The read voltage at ss_cold and the access time at typical lose 6 mV and
87 ps to extraction, mostly through the capacitance that the drawn clamp
adds at its cascode gate. Both still hold, with 5 mV and 77 ps to spare.


## 5 Layout

The sense channel is drawn in Magic Tcl (layout/) with the kit's own device
generators, as three leaves and the channel that places them. `make layout`
writes the GDS into build/layout. The channel is extracted flat into the
path, offset and boot benches, and each leaf into the benches that hold it
alone (decision, loop, startup). The drawn cells are given below, with the
figures of `signoff run signoff/sense_channel.toml` (the `.ci/run` of commit 7af7f9f, SIGNOFF PASS;
the `.ci/run` of commit 498381d gave the same). The latch script sets the
lengths of its logic column's NMOS and PMOS apart (l_logic_n, l_logic_p)
and draws each row at its own finger pitch; at the lengths of the
schematic it draws the same cell as before, and the latch fault of section
4 draws the PMOS row ten times longer, clean in DRC and LVS.

| Cell          | Size (um)     | Area (um2) | Matching                                                    | DRC | LVS   |
|---------------|---------------|------------|-------------------------------------------------------------|-----|-------|
| clamp         | 27.2 x 13.8   | 374.8      | OTA pair ABBAABBA, mirrors paired, cascode and bleed at the centre edge | 0 | match |
| preamp        | 18.6 x 10.3   | 192.3      | T and C interdigitated about one centroid, end dummies       | 0   | match |
| sense_latch   | 11.5 x 11.7   | 134.4      | input quad ABBA over BAAB, a dummy at each row end           | 0   | match |
| sense_channel | 75.0 x 26.8   | 2010       | T and C clamps mirrored about the centre line, tap row under them | 0 | match |

![Sense channel layout](doc/sense_channel_layout.png)

The picture is drawn by `$PYTHON_EXE scripts/layout_png.py
build/layout/sense_channel.gds doc/sense_channel_layout.png`.

## 6 Floorplan

The macro floorplan places the array with the row decoder on its left
edge, the four column multiplexers under the array at its column pitch,
and the four drawn sense channels in a row below them. The bias stands at
the east end of the channel row and the controller beside the decoder.
scripts/floorplan.py builds it from the drawn cells' GDS and the netlists
of the undrawn blocks, and writes the top-level wires into
spice/wires.spice, which `make` regenerates and spice/lovtwin.spice
instantiates on every net between blocks. `make floorplan` draws the
picture below and prints both tables.

![Macro floorplan](doc/plots/floorplan.png)

The blocks are given below. A drawn size comes from the cell's GDS, or
for the controller from the die of `flow/run.sh build/flow` on commit
06d5d09. A budgeted size is the device area of the block's netlist times
3.26, the ratio of the three drawn leaves' area to their own device area.
Each MOS finger counts with 0.34 um of diffusion on either side, each MIM
plate with a 1 um margin outside the factor, and kit cells at their
library size.

| Block | Size (um) | Area (um2) | Source | Basis |
|---|---|---|---|---|
| sense_channel (x4) | 75.0 x 26.8 | 2010 | drawn | sense_channel layout |
| col_mux (x4) | 8.0 x 8.7 | 70 | budgeted | devices x 3.26 |
| array | 32.0 x 24.0 | 768 | budgeted | 16 x 2 um columns, 16 x 1.5 um rows |
| row_decoder | 40.2 x 24.0 | 964 | budgeted | devices x 3.26, at the row pitch |
| select drivers | 10.1 x 7.6 | 76 | budgeted | kit cells sg13g2_dlygate4sd1_1, sg13g2_or2_1, sg13g2_buf_4, one row for each select |
| read_ctrl | 96.1 x 96.1 | 9232 | drawn | die of the flow run, CORE_UTILIZATION 30 |
| channel drivers | 12.5 x 3.8 | 47 | budgeted | kit cells sg13g2_buf_4, sg13g2_buf_8, sg13g2_buf_2 in one row |
| bias | 43.8 x 43.8 | 1918 | budgeted | devices x 3.26, MIM plates with 1 um margins |
| macro outline | 351.0 x 127.9 | 44892 | | bounding box of the blocks |

The channels abut in pairs, with a lane of 2 um between channels 1 and 2
where the control lines drop to a strip under the row, since the
channel's EQ_N, SAE and OLE pins lie on its south edge. The bias lines
enter the channels' own Metal4 buses at channel 3 and run through all
four channels on them. The controller's pins are placed on its east edge
(RA, WLEN, SEL0, SEL1) and its south edge (EQ_N, SAE, OLE), against the
drivers. The flow's own pin placer does not follow that yet, and in the
run above it put SAE and OLE on the north edge, so the flow needs pin
constraints before these lengths hold for the hardened controller.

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
| XT0 | wire_xt0 | mux0 | channel0 | 113.6 | Metal3 | 50.0 | 22.7 |
| ST0 | wire_st0 | mux0 | channel0 | 114.9 | Metal3 | 50.6 | 23.0 |
| XC0 | wire_xc0 | mux0 | channel0 | 99.7 | Metal3 | 43.8 | 19.9 |
| SC0 | wire_sc0 | mux0 | channel0 | 98.2 | Metal3 | 43.2 | 19.6 |
| XT1 | wire_xt1 | mux1 | channel1 | 46.6 | Metal3 | 20.5 | 9.3 |
| ST1 | wire_st1 | mux1 | channel1 | 47.9 | Metal3 | 21.1 | 9.6 |
| XC1 | wire_xc1 | mux1 | channel1 | 32.6 | Metal3 | 14.4 | 6.5 |
| SC1 | wire_sc1 | mux1 | channel1 | 31.3 | Metal3 | 13.8 | 6.2 |
| XT2 | wire_xt2 | mux2 | channel2 | 32.7 | Metal3 | 14.4 | 6.5 |
| ST2 | wire_st2 | mux2 | channel2 | 31.3 | Metal3 | 13.8 | 6.2 |
| XC2 | wire_xc2 | mux2 | channel2 | 46.5 | Metal3 | 20.5 | 9.3 |
| SC2 | wire_sc2 | mux2 | channel2 | 47.9 | Metal3 | 21.1 | 9.6 |
| XT3 | wire_xt3 | mux3 | channel3 | 99.7 | Metal3 | 43.8 | 19.9 |
| ST3 | wire_st3 | mux3 | channel3 | 98.2 | Metal3 | 43.2 | 19.6 |
| XC3 | wire_xc3 | mux3 | channel3 | 113.5 | Metal3 | 50.0 | 22.7 |
| SC3 | wire_sc3 | mux3 | channel3 | 115.0 | Metal3 | 50.6 | 23.0 |
| SEL0 | wire_sel0 | select drivers | mux0 to mux3 | 61.6 | Metal3 | 25.9 | 12.3 |
| SEL1 | wire_sel1 | select drivers | mux0 to mux3 | 59.3 | Metal3 | 25.7 | 11.9 |
| EQ_N | wire_eq_n | channel drivers | channel0 to channel3 | 329.9 | Metal5 | 94.0 | 66.0 |
| SAE | wire_sae | channel drivers | channel0 to channel3 | 325.4 | Metal4 | 92.7 | 65.1 |
| OLE | wire_ole | channel drivers | channel0 to channel3 | 321.5 | Metal3 | 96.2 | 64.3 |
| VREF | wire_vref | bias | channel3 to channel0 | 4.2 + 299.6 bus | Metal4 | 89.7 | 0.8 |
| VBP | wire_vbp | bias | channel3 to channel0 | 4.2 + 299.6 bus | Metal4 | 89.7 | 0.8 |
| VBN | wire_vbn | bias | channel3 to channel0 | 4.2 + 299.6 bus | Metal4 | 89.7 | 0.8 |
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

The X and S wires of the outer channels run 98 um to 115 um, because each
channel is 75 um wide while its multiplexer spans 8 um of array. Folding
each channel to half its width, in the same row, would bring the longest
to about 53 um. Stacking the channels in two rows of two, with the lower
pair reached through a lane between the upper pair, leaves it at about
100 um, so folding is the arrangement that shortens them. Neither is
drawn.

The path bench was run with the wires in, on the extracted channel, at
ss_cold and tt (`signoff sim signoff/lovtwin.toml path --corner CORNER
--samples 0`) on commit d326fd4, and at both corners on commit 06d5d09
without them. The figures are given below. The columns
without wires differ from section 4 by the multiplexer's park gates,
which that commit added.

| Figure                   | ss_cold, no wires | ss_cold, wires | tt, no wires | tt, wires |
|--------------------------|-------------------|----------------|--------------|-----------|
| words read of eight      | 8                 | 8              | 8            | 8         |
| access time (ns)         | 3.535             | 3.594          | 2.923        | 2.971     |
| read voltage, least (V)  | 0.1544            | 0.1494         | 0.1711       | 0.1668    |
| supply current (uA)      | 522.6             | 535.0          | 717.5        | 731.0     |
| peak cell voltage (V)    | 0.2041            | 0.2036         | 0.2068       | 0.2062    |

With the wires in, the read voltage at ss_cold falls under its floor of
0.15 V. The lowest reads are on channels 0 and 3, whose X and S wires are
the longest (0.1494 V and 0.1499 V, against 0.153 V to 0.157 V on
channels 1 and 2). A run with only the X wires (the S wires set to
nothing in a copy) read 0.1524 V, so the X wires take about 2 mV and the
S wires about 3 mV at ss_cold. The S wire lies in the clamp's feedback
path behind the sense gate, and the X wire loads the bit line that the
clamp must recover before SAE. The access time holds its stretch goal at
tt by 29 ps.

## 7 Crossings

`make crossings` ran the shortest bench of each block once at eight
corners that cross the specification's ranges, with the drawn cells
extracted. doc/crossings.rst holds every figure, with the sign-off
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

`make mismatch` ran a longer fixed-seed mismatch run under seed 7 at tt,
outside CI, with the benches of commit 7af7f9f and the sense channel
extracted. Its offset part ran as the target wrote it (`-j 4`). Its path
part was stopped at its start and run again by hand with the same command
and `-j 6`, to share the machine with the CI run of section 9. Every run of
both parts gave figures, and no sample failed.

| Figure                       | Samples | Result                                            | Limit            |
|------------------------------|---------|---------------------------------------------------|------------------|
| offset, 3 sigma about mean   | 200     | -3.59 uA to 3.29 uA (mean -0.15 uA, sigma 1.15 uA) | within 4 uA      |
| offset, single samples       | 200     | -3.81 uA to 3.19 uA                               |                  |
| words read of eight          | 30      | 8 in every sample                                 | 8                |
| access time                  | 30      | 2.922 ns to 2.947 ns                              | at most 6 ns (3 ns stretch) |
| read voltage at SAE          | 30      | 0.155 V to 0.191 V                                | 0.15 V to 0.25 V |
| peak cell voltage            | 30      | 0.209 V to 0.227 V                                | at most 0.25 V   |
| supply current               | 30      | 683 uA to 748 uA                                  | at most 800 uA   |

The read-voltage row holds the nominal read at each corner. Under mismatch
the lowest sample at tt reads 0.155 V, 5 mV over the floor, with a spread
of 6.5 mV sigma that this run did not break down by device. The offset
histogram is in the datasheet.

## 9 Run cost

The whole `.ci/run` of commit 498381d, on a clean clone with an empty HOME
on a machine of 8 cores with no other simulation running, took 77.0 CPU minutes
(76.4 user and 0.6 system, from the shell's own `times`) and 11.2 minutes
wall, and ended SIGNOFF PASS on both configurations, within the budget of
180 CPU minutes.

The table below gives each bench's runs with the elapsed minutes that each
ngspice run printed in its own log (`rusage all`), summed by
scripts/run_cost.py. Those are wall minutes of each run, so they include
any wait for a shared core. The model and flow benches count their own CPU
time (the `CPU seconds` and `flow_cpu_min` lines of their logs). The logic
bench takes about half a minute and prints no time.

| Configuration | Part | Bench | Runs | Minutes | Per run |
|---|---|---|---|---|---|
| lovtwin | fault bias_startup_size_swap | startup | 10 | 0.5 | 0.05 |
| lovtwin | fault clamp_comp_on_source | loop | 10 | 1.4 | 0.14 |
| lovtwin | fault latch_logic_pmos_long | decision | 5 | 0.3 | 0.05 |
| lovtwin | fault latch_logic_pmos_long_model | model (own CPU count) | 1 | 0.4 | 0.41 |
| lovtwin | spec | boot | 5 | 3.3 | 0.67 |
| lovtwin | spec | decision | 5 | 0.2 | 0.05 |
| lovtwin | spec | decoder | 5 | 0.6 | 0.12 |
| lovtwin | spec | loop | 10 | 1.5 | 0.15 |
| lovtwin | spec | offset | 40 | 5.0 | 0.12 |
| lovtwin | spec | path | 15 | 59.0 | 3.93 |
| lovtwin | spec | startup | 10 | 0.5 | 0.05 |
| sense_channel | spec | decision | 5 | 0.3 | 0.05 |
| lovtwin | spec | model (own CPU count) | 5 | 1.8 | 0.37 |
| lovtwin | spec | flow (own CPU count) | 1 | 1.1 | 1.09 |

The same benches cost far more on the machine of the earlier runs. There
the `.ci/run` of commit 872c4ec took 180.3 CPU minutes and 26.0 minutes
wall (179.3 user and 1.0 system, with one sample of the long mismatch run
of section 8 still running during its first minutes), with a path run at
9.13 minutes against 3.93 here for the same deck, boot at 1.54 against
0.67 and offset at 0.44 against 0.12 with seven bisection steps. The
`.ci/run` of commit 7af7f9f took 167.2 CPU minutes there. Between 872c4ec
and 498381d the offset bench went from seven bisection steps over 16 uA to
six over 12 uA, and the loop and decoder benches to reltol=5e-4; the new
latch fault adds six runs. On the earlier machine those changes would
leave the run about 4 CPU minutes lighter. That figure is an estimate
from the per-run costs of the two runs; this commit was not run there.

The path bench takes about three quarters of the run. On the earlier
machine a path run took about 9 minutes against 4.5 in the plan's budget,
which was set against a first circuit whose path run took about 11 minutes
there (signoff/pending, path_run_budget).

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
| `make noise`    | channel noise estimate at typical from .noise (doc/datasheet.rst)        |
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
through KLayout's Python module. The datasheet plots and the floorplan
picture are drawn with matplotlib from PyPI, which CI does not need.

Items not met or not built yet are listed in signoff/pending, which CI
prints. The datasheet is doc/datasheet.rst.
