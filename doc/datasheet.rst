.. ---------------------------------------------------------------------------
.. datasheet.rst   Lovtwin read path datasheet
.. ---------------------------------------------------------------------------

Lovtwin read path
=================

Lovtwin is the read path of a 128-bit embedded resistive memory on IHP
SG13G2, for boot and trim storage beside a microcontroller. It reads one of
32 words of 4 bits from a 16 by 16 array of one-transistor-one-resistor
cells, with an access time of 4.58 ns at typical and at most 5.48 ns over
the corners, at 50 MHz continuous reads.

1 Features
----------

- Each bit is a complementary pair of cells on neighbouring bit lines, one
  at 10 kOhm and one at 1 MOhm. The sense channel compares the two cell
  currents directly, with no reference column.
- Both lines of the selected pair are held at VREF (0.2 V) by
  regulated-cascode clamps with Kelvin sensing, so the read voltage stays
  far from disturb.
- A cross-mirrored PMOS preamplifier and a StrongARM latch with an SR
  output latch decide each bit. A kit D latch holds DOUT until the next
  read.
- A constant-gm bias with start-up sets every clamp and bleed current.
- A synchronous controller runs each read in ten cycles of a 500 MHz clock,
  hardened with sg13g2_stdcell.
- Read disturb is bounded. No cell of a row that is read sees more than
  0.25 V in either polarity at any time of the read.

2 Block diagram
---------------

The blocks and their signals are shown below.

::

    CLK REQ ADDR[4:0]        VREF
         |                    |
    +----v-----+  RA[3:0] +---v---------------------------------------------+
    | read_ctrl|--WLEN--->| row_decoder --WL[15:0]--> array 16 x 16 (1T1R)  |
    |          |--SEL0/1->| select delay -> col_mux x4: force, sense and    |
    |          |          |   hold gates of each bit line                   |
    |          |--EQ_N, SAE, OLE--> sense_channel x4:                       |
    +----------+          |   clamp T, clamp C -> preamp -> sense_latch     |
                          |   -> D latch -> DOUT[c]                         |
                          | bias (constant gm, start-up) -> every clamp     |
                          +-------------------------------------------------+

3 Pin description
-----------------

The macro's pins are listed below. Logic levels are VDD and VSS.

=========== ========= ========================================================
Pin         Direction Description
=========== ========= ========================================================
VDD, VSS    supply    core supply, 1.08 V to 1.32 V
CLK         input     500 MHz clock, both edges used
RST_N       input     reset, active low, asserted asynchronously, released on CLK
REQ         input     read request, sampled on the rising CLK edge
ADDR[4:0]   input     word address, sampled with REQ
VREF        input     clamp reference, 0.2 V from a source of 1 kOhm
DOUT[3:0]   output    read data, held until the next read
VALID       output    high from E3 of a read, after DOUT has settled, until the next read
READY       output    high from E9 until a request is taken
=========== ========= ========================================================

Word w is stored in row w >> 1. Bit c of word w is the pair on bit lines
4c + 2(w & 1) (true cell) and 4c + 2(w & 1) + 1 (complement cell), and
reads 1 when the true cell is the low-resistance one.

4 Operating conditions
----------------------

The read path is specified over the conditions below.

===================== =========== ======= =========== ======
Parameter             Min         Typ     Max         Unit
===================== =========== ======= =========== ======
Supply VDD            1.08        1.20    1.32        V
Junction temperature  -40         25      105         C
VREF                  0.196       0.20    0.204       V
VREF source           --          1       --          kOhm
CLK frequency         --          500     500         MHz
Cell, low resistance  --          10      --          kOhm
Cell, high resistance --          1       --          MOhm
Reset after supply    1           --      --          us
===================== =========== ======= =========== ======

VREF may lie 2% either side of 0.2 V. Over that range the channel-level
read bench, channel extracted, read at least 0.1668 V across the low cell
at ss_cold at -40 C and 105 C (run C). In run A the same bench held it
within 0.15 V to 0.25 V at both ends of the range.

RST_N must stay low until at least 1 us after VDD and VREF are stable,
because the bias reference and the clamps settle in that time. The
controller counts clock edges only, so a read made earlier can return a
wrong word with VALID high.

5 Read timing
-------------

A read starts at the rising CLK edge E0 that samples REQ and READY high,
and takes ten cycles. READY rises after E9, so the next request is taken
at E10. A request made while READY is low is refused, not held.

::

    CLK    /~~~\___/~~~\___/~~~\___/~~~\___ ... /~~~\___/~~~\___/~~~\___
           E0      E1      E2      E3           E8      E9      E10
    REQ    /~~~~~~~\_______________________ ... ________________________
    WLEN   /~~~~~~~~~~~~~~~\_______________ ... ________________________
    WL     _/~~~~~~~~~~~~~~~\. falls in 4 to 8 ns, down by E8 _________
    EQ_N   ________/~~~~~~~~~~~~~~~\_______ ... ________________________
    SAE    ____________/~~~~~~~\___________ ... ________________________
    OLE    ____________/~~~~~~~\___________ ... ________________________
    VALID  \_______________________/~~~~~~~ ... ~~~~~~~~~~~~~~~~~~~~~~~~
    DOUT   ==============X=== new word, held ===========================
    READY  \_______________________________ ... _________/~~~~~~~~~~~~~~
    SELx   \_______________________________ ... /~~~~~~~~~~~~~~~~~~~~~~~

Each labelled edge is one clock period, and SELx is the select of the pair
that is not read. The edges are given below against E0.

================= ==============================================================
Time              Event
================= ==============================================================
E0 (0 ns)         RA and WLEN set, VALID and READY cleared, the unselected select falls
after E0          word line up within 0.6 ns of WLEN, the unselected pair held at VSS
E1 (2 ns)         EQ released, the preamplifier outputs diverge
E1 falling (3 ns) SAE and OLE raised through delay cells, DOUT follows the latch
E2 (4 ns)         WLEN lowered, the word line falls in 4 to 8 ns
E2 falling (5 ns) SAE and OLE lowered, DOUT held
E3 (6 ns)         EQ set again, VALID raised
E8 (16 ns)        both pairs back on their clamps
E9 (18 ns)        READY raised
E10 (20 ns)       next request sampled
================= ==============================================================

A reset lowers WLEN, SAE, OLE, VALID and READY at once and drives both
selects low, which parks every pair while the multiplexer joins each
clamp's sense line to its force line. RST_N is released through two
flip-flops on CLK, and the sequence then runs on from its state after E2.
The selects return at its E8, and the first request is taken at its E10,
the tenth rising edge after RST_N rises, after power-up as well.

6 Electrical characteristics
----------------------------

The characteristics below hold over the operating conditions. Each figure
names its run (section 10) and its netlist. Min and max are taken over the
five sign-off corners (tt, ss_cold, ff_hot, sf_hot, fs_cold), typical at
tt.

The figures come from run A unless the last column names another. "Extr."
is the sense channel extracted from its layout with the other blocks on
their schematics and the controller as the flow's final netlist, "sch."
the block on its schematic, "leaves" the sense channel on its schematic
with its three leaves extracted, and "model" the real-number model with
its parameters from block decks on the extracted channel.

==================================================== ========= ========= ========= ======= =============
Parameter                                            Min       Typ       Max       Unit    Netlist, run
==================================================== ========= ========= ========= ======= =============
Access time, CLK at E0 to DOUT                       4.155     4.581     5.478     ns      extr., A
Read voltage across the low cell at SAE              0.1752    0.1834    0.1881    V       extr., A
Peak voltage across any cell of a read row           0.2065    0.2099    0.2149    V       extr., A
Supply current on VDD, 50 MHz continuous reads       584.6     787.6     1098.1    uA      extr., A
Supply current of the bench's CLK driver, 500 MHz    --        28.0      --        uA      leaves, B
Access time, model                                   --        4.588     --        ns      model, A
==================================================== ========= ========= ========= ======= =============

Typical is the worst figure at tt. The supply current is specified at
typical only. The ten mismatch samples of run A at tt gave an access time
of 4.570 ns to 4.595 ns, a read voltage of 0.170 V to 0.179 V, a peak cell
voltage of 0.214 V to 0.221 V and a supply current of 776.7 uA to 812.7
uA, two samples over the specification's 800 uA.

The CLK driver row is the whole supply current of the bench's
sg13g2_buf_4, fed by a 500 MHz sine source on a supply of its own. It
includes the driver's own current as well as the charge that the
controller's CLK input takes, and the share of the pin alone has not been
measured. Run B is of an earlier commit than run A.

The rows below were met in run A, but their figures were not recorded for
this design, so only the specification's limit is given.

==================================================== =========== ======= ============================
Parameter                                            Limit       Unit    Netlist, corners
==================================================== =========== ======= ============================
Latch decision time, 5 mV input                      max 1.5     ns      extr., all five
Input-referred offset, 3 sigma about the mean        -4 to 4     uA      extr., 40 samples at tt
Clamp loop phase margin, cell high or low            min 55      deg     extr., all five
Bias within 5% of final, 0.1 us and 10 us ramps      max 1       us      sch., all five
RA or WLEN to the far word line at 90%               max 0.6     ns      sch., all five
Controller setup and hold slack, 5% derate           min 0       ns      flow, slow and fast
==================================================== =========== ======= ============================

The decision time, the phase margin and the bias settling come from the
latch, the clamp and the bias alone. The channel's transresistance and
input-referred noise (`make noise`) have not been estimated on this
design.

7 Read margin and drift
-----------------------

The read margin of a pair is the difference between its two cell
currents at the sense node when SAE rises, less the channel's systematic
offset and an offset allowance of 4 uA, in uA. The allowance is the
specification's limit on the 3-sigma input-referred offset, standing in for
mismatch, since the model's block decks run without it. The model sweeps
every pair of the array as the one read, in both data states, under every
background of the other words, with every high-resistance cell drifting as
R(t) = R0 (t / 1 s)^0.1 from 1 s to ten years.

The worst margin of this design has not been recorded, and the
specification sets no limit on it. The model equations and the parameter
table are in model/lovtwin_model.sv.

8 Area
------

The drawn and hardened areas are given below.

============================================ ============= ========== =================
Block                                        Size (um)     Area (um2) Source
============================================ ============= ========== =================
Sense channel (two clamps, preamp, latch)    78.3 x 26.8   2097       Magic layout, A
Clamp                                        27.9 x 13.8   384.9      Magic layout, A
Preamplifier                                 20.4 x 10.3   210.8      Magic layout, A
Sense latch                                  11.5 x 11.7   134.4      Magic layout, A
Controller, die                              99.1 x 99.1   9817       OpenROAD flow, A
============================================ ============= ========== =================

The controller was routed at 500 MHz with no violation, and its setup and
hold slack were met at the slow and fast corners with a 5% derate (run A).
The array, decoder, multiplexer and bias are not drawn yet.

9 Layout
--------

The sense channel as drawn:

.. image:: sense_channel_layout.png

The picture is drawn by scripts/layout_png.py from the GDS that `make
layout` writes. No curves of access time, offset or margin have been drawn
from a run of this design.

10 Runs
-------

The runs that made these figures are listed below.

===  ===========================================================================
Run  Command and state
===  ===========================================================================
A    `.ci/run` of commit 7598013 on a clean clone with an empty HOME:
     `signoff run signoff/lovtwin.toml` and `signoff/sense_channel.toml`,
     five corners, 10 path and 40 offset samples, the sense channel
     extracted, the top-level wires and the controller as the flow builds
     it. signoff/sense_channel.toml ended SIGNOFF PASS. On
     signoff/lovtwin.toml every specification row and goal passed, and the
     model's latch fault, listed in signoff/pending, was not caught, so
     that configuration is not signed off
B    `make supply` on commit aac0ba1: the path bench at tt with a supply
     for each part, the bench's CLK driver on its own
C    `signoff sim signoff/lovtwin.toml channel_read --corner ss_cold --at
     temp=-40,105 --samples 10`, channel extracted, on a copy of commit
     789f7b0 (access device 1.5 um wide, SAE on E1 falling through one
     delay cell) with the channel-level read bench and rows of commit
     684272b: VREF at 0.196 V and 0.204 V
===  ===========================================================================
