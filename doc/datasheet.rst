.. ---------------------------------------------------------------------------
.. datasheet.rst   Lovtwin read path datasheet
.. ---------------------------------------------------------------------------

Lovtwin read path
=================

Lovtwin is the read path of a 512-bit embedded resistive memory on IHP
SG13G2, for boot and trim storage beside a microcontroller. It reads a
4-bit word from a 16 by 16 array of one-transistor-one-resistor cells in
one access of about 3 ns, at 50 MHz continuous reads.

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
read bench, channel extracted, read at least 0.150 V across the low cell
at ss_cold at -40 C and 105 C, the least at 0.196 V and 105 C (run G).
That holds for nominal devices only, since the read voltage under mismatch
is not met yet.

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

The figures come from the final CI run (run A in section 10) unless the
last column names another. "Extr." is the sense channel extracted from its
layout with the other blocks on their schematics, "sch." every block on
its schematic, and "model" the real-number model with its parameters from
block decks on the extracted channel.

=============================================== ========= ========= ========= ======= =============
Parameter                                       Min       Typ       Max       Unit    Netlist, run
=============================================== ========= ========= ========= ======= =============
Access time, CLK at E0 to DOUT                  2.869     3.280     4.101     ns      extr., A
Access time, CLK at E0 to DOUT                  2.824     3.202     3.967     ns      sch., B
Read voltage across the low cell at SAE         0.155     0.172     0.184     V       extr., A
Peak voltage across any cell of a read row      0.207     0.211     0.215     V       extr., A
Supply current on VDD, 50 MHz continuous reads  561       766       1087      uA      extr., A
Current into CLK's input, 500 MHz               --        28        --        uA      sch., F
Latch decision time, 5 mV input                 0.233     0.425     0.854     ns      extr., A
Input-referred offset, 3 sigma about the mean   -3.77     --        3.45      uA      extr., A (40 samples)
Input-referred offset, 3 sigma about the mean   -3.59     --        3.29      uA      extr., C (200 samples)
Clamp loop phase margin, any state              58.2      61.9      84.7      deg     extr., A
Bias settling after a 0.1 us supply ramp        0.17      0.26      0.36      us      sch., A
RA or WLEN to the far word line at 90%          0.254     0.347     0.542     ns      sch., A
Channel transresistance at the latch input      --        137       --        kOhm    sch., D
Input-referred current noise at 1 MHz           --        9.8       --        pA/rtHz sch., D
Input-referred current noise at 100 MHz         --        6.0       --        pA/rtHz sch., D
Input-referred current noise, total             --        76        --        nA rms  sch., D
Access time, model                              --        3.251     --        ns      model, A
Worst read margin over cells, data and drift    11.81     12.80     13.25     uA      model, A
=============================================== ========= ========= ========= ======= =============

Typical is the worst figure at tt. The decision time, the phase margin
and the bias settling come from the latch, the clamp and the bias alone at
each corner. The total noise is the
differential noise at the latch input integrated over the preamplifier's
own bandwidth (81 MHz), referred to the input by the transresistance.
It is 76 nA rms against a current difference of about 16 uA at SAE.

Input-referred current noise is an estimate. ngspice has no periodic noise
analysis and its devices are silent in transient, so the figure comes from
a small-signal .noise analysis of one channel held in its read state with
both cells at 20 kOhm (bench/noise.sp, `make noise`), at typical, on the
schematic.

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

The worst margin is 11.33 uA at ss_cold (12.54 uA at tt), at word 30, bit 0
read as 0, at 1 s. High-resistance drift lowers the current of the high
cell, so the margin grows slightly with time (12.54 uA to 12.69 uA at tt
over ten years). The model equations and the parameter table are in
model/lovtwin_model.sv.

8 Area
------

The drawn and hardened areas are given below.

============================================ ============= ========== =================
Block                                        Size (um)     Area (um2) Source
============================================ ============= ========== =================
Sense channel (two clamps, preamp, latch)    76.5 x 26.8   2049       Magic layout
Clamp                                        27.9 x 13.8   384.9      Magic layout
Preamplifier                                 18.6 x 10.3   192.3      Magic layout
Sense latch                                  11.5 x 11.7   134.4      Magic layout
Controller, standard cells                   --            1324.5     OpenROAD flow, A
Controller, core                             --            3429.2     OpenROAD flow, A
Controller, die                              --            9232.3     OpenROAD flow, A
============================================ ============= ========== =================

The controller was routed at 500 MHz with no violation. Its worst setup
slack is 0.034 ns at the slow corner and its worst hold slack 0.137 ns at
the fast corner, both with a 5% derate (run A). The array, decoder,
multiplexer and bias are not drawn yet.

9 Curves
---------

Access time and read voltage at the five corners, on the schematic and
with the sense channel extracted:

.. image:: plots/corners.png

Input-referred offset over the long mismatch run:

.. image:: plots/offset.png

Worst read margin from the model against time after programming:

.. image:: plots/drift.png

The sense channel as drawn:

.. image:: sense_channel_layout.png

The plots are drawn by scripts/datasheet_plots.py from the runs named in
section 10, and the layout by scripts/layout_png.py.

10 Runs
-------

The runs that made these figures are listed below.

===  ===========================================================================
Run  Command and state
===  ===========================================================================
A    `.ci/run` of commit aac0ba1 on a clean clone with an empty HOME:
     `signoff run signoff/lovtwin.toml` and `signoff/sense_channel.toml`,
     SIGNOFF PASS on both, five corners, 10 path and 40 offset samples,
     the top-level wires and the controller as the flow builds it in
B    `signoff sim signoff/lovtwin.toml path --schematic --samples 0`,
     five corners, on commit aac0ba1, same path bench as run A
C    `make mismatch`, seed 7, 200 offset and 30 path samples at tt, with the
     benches of commit 7af7f9f (offset by seven bisection steps over 16 uA),
     before the top-level wires and the hardened controller
D    `make noise`, bench/noise.sp at tt, .noise around the read state, from
     a run on an earlier commit
E    `signoff sim signoff/lovtwin.toml model --corner tt` of the model with
     its drift printout, for the drift curve
F    `make supply` on commit aac0ba1: the path bench at tt with a supply
     for each part, the bench's clock buffer on its own
G    `signoff sim signoff/lovtwin.toml channel_read --corner ss_cold --at
     temp=-40,105 --samples 10 -j 2` on commit 3294d8f, channel extracted:
     the channel-level read bench with VREF at 0.196 V and 0.204 V
===  ===========================================================================

The corners plot uses runs A and B, the offset histogram run C, and the
drift curve run E.
