Offset by device group
======================

The channel's input-referred offset was 1.20 uA sigma at tt on the extracted
channel (40 samples of the sign-off draw) and 1.15 uA over 200 samples of
seed 7, against a plan of 1.0 uA at every corner. Its share by device group
was measured first, then the preamplifier was resized where that pointed.

1 Method
--------

Each group was run in a scratch copy of the offset deck and the netlists
that it holds, in which every kit device outside the group carries
``mm_ok=0``, the kit's own switch for its mismatch draw. The deck draws
nothing itself, so ``signoff sim CONFIG offset --schematic --corner tt
--samples 40 -j 2`` gives the group's share under the sign-off draw. The
channel is on its schematic, because device names are lost in extraction.
With every device switched off all samples gave the same figure, so the
kit cells outside the groups (drivers, D latch, output buffer) draw
nothing that moves the offset.

The deck's bisection resolves 0.19 uA, so a group whose every sample sits
on one of the two steps around the nominal figure is given as under 0.1 uA.

2 Breakdown at tt
-----------------

The shares of the landed design (commit 7d57aec, schematic, tt, 40 samples
each) are given below.

========================================  ===============================  ===========
Group                                     Devices                          Sigma (uA)
========================================  ===============================  ===========
Clamp OTA input pair                      XM1, XM2 of both clamps          0.16
Clamp OTA mirrors                         XM3 to XM8                       0.45
Clamp OTA tail and cascode bias           XMt, XMk, XMka, XMkb             under 0.1
Cascodes                                  XMc, XM5c, XM6c                  under 0.1
Bleed sinks                               XMb                              0.16
Preamplifier PMOS diodes and copies       XPdt to XPcp                     0.49
Preamplifier NMOS mirrors                 XNdt, XNtn, XNdc, XNcp           0.46
Preamplifier EQ switches                  XPeqp, XPeqn, XPeqs              under 0.1
Latch                                     sense_latch                      0.28
Bias, multiplexer, access devices, R, C   bias, col_mux, deck devices      under 0.1
All of the above                                                           0.85
========================================  ===============================  ===========

The squares of the groups add to 0.90 uA, within the error of a 40-sample
sigma (about 11%). The clamp OTA's mirrors give as much as either half of
the preamplifier. The bleed sinks give 0.16 uA, 4% of the variance, so
their size was left alone.

The same draw gives 1.20 uA on the extracted channel against 0.85 uA on
the schematic. The preamplifier's outputs part by 20 mV for a 1 uA step at
SAE on the extracted channel against 36 mV on the schematic, because the
wiring adds about 14 fF to each output, 6 fF of it between OUTP and OUTN,
so every share that depends on the preamplifier's gain grows there.

3 Preamplifier trials
---------------------

The trials below ran the schematic channel with only the preamplifier's
devices drawing mismatch (40 samples of the sign-off draw, junction areas
left to the model). The output drop is VDD less the mean of OUTP and OUTN
at SAE, and the gain the difference of OUTP and OUTN at SAE for a 1 uA
step, both from a nominal run of the offset deck at tt.

=============  ==========  ========================  ==========  ============  ==========
Trial          PMOS (um)   NMOS diode, copy (um)     Drop (mV)   Gain (mV/uA)  Sigma (uA)
=============  ==========  ========================  ==========  ============  ==========
Landed         8/0.3       3.1, 2.5 /1               172         36            0.94
Area x4        16/0.6      6.2, 5.0 /2               71          5             not run
Area x4        16/0.6      1.55, 1.75 /2             135         17            not run
NMOS only      8/0.3       1.55, 1.5 /2              172         36            0.90
PMOS 0.45      8/0.45      1.55, 1.65 /2             181         34            0.74
Drawn          8/0.45      3.1, 2.7 /1               180         34            0.80
PMOS 0.6       8/0.6       1.55, 1.7 /2              173         26            0.70
=============  ==========  ========================  ==========  ============  ==========

Four times the area lost the gain at SAE (note "Larger preamplifier
mirrors lost the gain at SAE"), and with every mirror at four times its
area the PMOS devices' share rose from 0.49 uA to 0.66 uA. Overdrive, not area, lowers the
share: a longer PMOS at the same width cut it most, and the NMOS at 2 um
with half the width added little. The NMOS at 2 um would need a row twice
as wide, so the drawn cell keeps the NMOS at 1 um and takes the PMOS at
0.45 um. At 0.6 um the gain falls to 26 mV/uA, which raises the latch's
share, and INT drops a further 23 mV towards the cascode's headroom.

4 Drawn cell
------------

The drawn preamplifier's outputs at SAE on the extracted channel are given
below, from nominal runs of the offset deck with a step of 1 uA of each
sign, against the landed cell at tt.

===========  ===============  =========  ===========  ============
Corner       Cell             INT (V)    Drop (mV)    Gain (mV/uA)
===========  ===============  =========  ===========  ============
tt           landed           0.695      146          20
tt           drawn            0.673      139          17
ss_cold      drawn            0.512      95           13
ff_hot       drawn            0.847      180          18
===========  ===============  =========  ===========  ============

The drawn cell loses about a sixth of the landed cell's gain on the
extracted channel, although both give 34 mV/uA to 36 mV/uA on the
schematic. Its gate stubs and tracks add 3 fF to 5 fF of wiring to INT and
INC and about 3.5 fF to NDT and NDC, which slows the mirrors before EQ is
released. The common mode at ss_cold, 95 mV under VDD, lies just above the
range of 0.1 V to 0.15 V that the decision deck holds. The offset figures of the drawn cell are in the README,
section 8.
