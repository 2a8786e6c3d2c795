.. ---------------------------------------------------------------------------
.. design_review.rst   review findings on the Lovtwin plan
.. ---------------------------------------------------------------------------

Lovtwin plan review
===================

1 Findings
----------

The plan was reviewed before design by reviewers who worked concrete cases
through it. Each finding below is held by a bench, a row or a rule of the
design. The last column says whether that test has been run, and where.
Figures come from the whole .ci/run named in the README, on the
extracted sense channel where a bench holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A five-transistor OTA with PMOS inputs at 0.2 V can't lift the
       cascode gate to VREF + Vgs at sf_hot, so the bit line sags and the
       cell sees about 0.08 V.
     - high
     - Symmetrical OTA, whose PMOS output mirror reaches VDD - 0.15 V.
     - loop bench prints ota_headroom_v with a low-resistance cell.
       Run in the .ci/run of commit 7af7f9f; headroom 0.29 V at the ss_cold_bcs crossing (doc/crossings.rst).
   * - R2
     - The multiplexer's drop enters the read-voltage sum, which then
       floors at 0.151 V at sf_hot.
     - medium
     - Kelvin sensing. A sense gate that carries no current feeds the OTA
       from the array side of the multiplexer.
     - read_voltage row in the path bench, word 31 included. Run in the .ci/run of commit 7af7f9f: 0.155 V at ss_cold, extracted.
   * - R3
     - NAND2 predecoders give active-low lines, so the NAND3 selects nine
       rows and never row 0.
     - high
     - Active-high predecode (NAND2 and inverter), NAND3 a row, odd
       inverter chain.
     - decoder bench (onehot_ok over all 16 addresses), and path reads of
       rows 0 and 15. Run in CI. onehot_ok 16 of 16 at every corner.
   * - R4
     - EQ only shorted the preamplifier outputs, so the latch started near
       the NMOS threshold, and OLE closed 1 ns after SAE.
     - medium
     - PMOS EQ switches precharge both outputs to VDD. OLE is open from E1
       to E2 and VALID rises at E2.
     - decision bench at the precharged common mode; path sequence.
       Run in the .ci/run of commit 7af7f9f: decision 0.84 ns at ss_cold, extracted latch.
   * - R5
     - After the operating point the SR latch and the D latch may sit at
       mid-rail, so the first read or decision shows no edge.
     - medium
     - One unmeasured priming read of the inverse of the first measured
       word; the decision bench primes with the opposite sign.
     - path and decision benches, priming step in each deck. Run in CI at every corner, with the priming step.
   * - R6
     - With a high-resistance cell selected, 15 low-resistance neighbours
       add about 11 fF to the line, so a bare-line bench overstates the
       phase margin.
     - medium
     - The loop bench carries the whole array, with the unselected cells
       of the line in the state that loads it most.
     - clamp_phase_margin at cell_state 0 and 1. Run in the .ci/run of commit 7af7f9f: 62.5 deg at ff_hot, extracted clamp.
   * - R7
     - A resistor bias falls to 0.45 of typical at ss_cold and the loop
       settles in 2.3 ns against 1.0 ns.
     - medium
     - Bleed near 8 uA and a constant-gm reference with start-up.
     - loop bench settle_ns; startup bench at both ramps. Run in the .ci/run of commit 7af7f9f; start-up 0.36 us at ss_cold.
   * - R8
     - Access, supply and offset budgets closed only after the missing
       terms were added.
     - medium
     - Corrected budgets (access 3.2 ns at ss_cold, supply 700 uA, offset
       3.6 uA at 3 sigma).
     - access_time, supply_current and offset rows. Run in the .ci/run of commit 7af7f9f: access 3.53 ns at ss_cold, supply 717 uA at tt, offset 3.40 uA at 3 sigma.
   * - R9
     - A planted fault on the path bench reruns the longest runs at every
       corner.
     - note
     - Faults aim at block benches.
     - faults in signoff/lovtwin.toml. The planted clamp fault aims at the loop bench. The model's
       circuit fault, latch_logic_pmos_long (the latch's logic PMOS drawn at l = 1.3 um), aims at
       the decision row and, in a second entry, at model_reads_typical, one model run at tt. In the
       .ci/run of commit 498381d the decision row read 2.33 ns at ss_cold and the model 1 word of
       64, its access time 4.242 ns against 2.941 ns. Slips tried first left both rows met or broke
       the model's block decks: the latch tail at half width, the tail and regenerative NMOS at
       twice their length, the first inverters at l = 1.3 um (decision 1.46 ns at ss_cold on the
       extracted latch with the lengths edited in, model access 3.25 ns at tt on the schematic), the
       regenerative NMOS at w = 0.2 um (on the schematic, decision 2.0 ns at ss_cold and model access
       0.07 ns later), and the whole logic column at l = 1.3 um, whose channel deck lost DOUT.
   * - R10
     - A beta multiplier that never starts is within 5% of its own final
       value, so the start-up row could not fail.
     - high
     - settle_us is taken against the intended operating point of the
       same circuit at the same corner, found with .nodeset, and the
       start-up device current must fall under 1% of the bias.
     - bias_startup at both ramps, and the planted fault
       bias_startup_size_swap (detector PMOS with width and length
       exchanged), which the row catches. Run in CI at every corner. The fault is caught in the same run.
   * - R11
     - The symmetrical OTA's mirror poles slow the clamp, so the line sags
       by about 36 mV when the word line rises.
     - medium
     - vcell_v is taken at SAE rising; OTA offset share 4.5 mV with small
       mirrors; loop time constant budget 1.6 ns at ss_cold.
     - read_voltage at SAE rising; loop bench settle_ns. Run in CI. The loop time constant is 2.25 ns at ss_cold, over its 1.6 ns budget, and is listed as open.
   * - R12
     - A clock-gated SAE ends at E1 falling and cuts off decisions slower
       than 1.0 ns.
     - medium
     - SAE comes from a register and stays high from E1 to E2.
     - path bench sequence, and the controller testbench (SAE and OLE
       checked high from E1 to E2 at every cycle). Run in CI (path, logic).
   * - S1
     - A read of word 0 discharges the floating odd-pair lines through
       their row 0 cells. The next read of word 31 connects a discharged
       C line, whose recharge the preamplifier takes as C current.
     - high
     - Both multiplexer pairs stay on while WLEN is low, so the clamps
       precharge every line. The unselected pair opens once the word line
       is up and goes back at E8 (R13).
     - path bench reads 31, 0, 31 in both patterns; loop bench prints the
       phase margin of the idle state with both pairs on. Run in the .ci/run of commit 7af7f9f: 8 words at every corner.
   * - S2
     - VDD ramps in 0.1 us and reset is released 0.1 us later. The bias
       is not yet settled, so the first boot read can be wrong while
       VALID rises.
     - medium
     - RST_N must stay low until 1 us after VDD and VREF are stable, as
       the datasheet states.
     - boot bench: supply ramp, reset released at that limit, first word
       checked. Run in CI at every corner (boot_read).
   * - R13
     - A falling word line pulls the node between a high-resistance cell
       and its access device to -0.26 V, so the cell sees 0.50 V for about
       0.8 ns; a rising edge lifts it so that cells see -0.25 V and, on the
       floating unselected pair, -0.32 V.
     - high
     - Word-line pull-down of 0.15/2 um (fall of 4 to 8 ns), access drain
       1 um long, unselected pair opened through a delay cell once the word
       line is up and held at VSS, reconnected at E8.
     - cell_peak_voltage (path.vpeak_v, at most 0.25 V) at every corner,
       the path running to the E0 after its last read. Run in the .ci/run of commit 7af7f9f: 0.212 V at ff_hot, extracted channel.
   * - R14
     - The whole .ci/run took 341 CPU minutes, about 170 minutes on 2
       cores against a limit of 120.
     - high
     - KLU in the large benches, a squared-sine bench clock, longer
       maximum steps where a bench allowed it, six bisection steps over
       12 uA on a shorter sequence, reltol=5e-4 on the loop and decoder
       benches, a lumped word-line load in the decoder bench and a
       shorter clocked tail in the boot bench. No corner, sample, row or
       read was dropped.
     - User and system time of one whole .ci/run, in the README with each
       bench's runs. The .ci/run of commit 7af7f9f took 167.2 CPU minutes and that of 872c4ec 180.3 on the machine of the earlier runs; that of 498381d took 77.0 on a faster machine. The path bench is still over its share (signoff/pending, path_run_budget).
   * - R15
     - The read voltage at SAE sat 10 mV over its floor at ss_cold and the
       typical access time 0.15 ns under its stretch goal, on the
       schematic, while extraction slows the clamp loop.
     - medium
     - Bleed of 12 uA, which shrinks the sag at the word-line edge.
       Read voltage and access time shown at every corner on the schematic
       and on the extracted channel.
     - read_voltage and access_time at every corner, both netlists, in the
       README. Run in the .ci/run of commit 7af7f9f: 0.155 V at ss_cold and 2.92 ns at tt, extracted.
   * - R16
     - With only the leaves drawn, a channel that swaps or joins its
       clamp wires would pass DRC and LVS while the path simulates the
       hand-written channel.
     - high
     - The clamp, preamplifier, latch and the channel that places them
       are drawn and listed with their layouts; the channel is extracted
       flat into the path, offset and boot benches.
     - DRC and LVS of all four cells in signoff/sense_channel.toml; the
       run's note of schematic cells names none of them. Run in the .ci/run of commit 7af7f9f: SIGNOFF PASS on signoff/sense_channel.toml.
   * - R17
     - The decoder bench stepped the address every 2 ns and the path
       bench stopped 8 ns after the last E2, so a slow fall failed the one
       and escaped the other.
     - medium
     - Decoder bench on the read cycle (WLEN 4 ns high, 16 ns low, checks
       just before the next WLEN, fall printed), word lines loaded by their
       gates and wire; path bench to the E0 after its last read.
     - decoder_select, decoder_idle and wordline_delay at every corner,
       wl_fall_ns printed. Run in the .ci/run of commit 7af7f9f: 16 of 16 at every corner, 0.53 ns at ss_cold.
   * - R18
     - A model that runs the controller as zero-delay RTL misses the
       clock-to-output delays and lands 15% off the transistors.
     - medium
     - The model bench times the synthesised controller's SAE and OLE
       with the D latch and DOUT buffer in a block deck of its own.
     - The goal model_access_error_pct, met in the .ci/run of commit
       872c4ec: 2.941 ns from the model against 2.923 ns on the
       extracted path at tt, 0.6% apart.
   * - R19
     - The loop bench read the OTA headroom from a device inside the
       clamp, which extraction renumbers.
     - medium
     - Benches read node voltages and port currents only; the headroom is
       the cascode gate's distance to VDD, and G is labelled in the clamp
       layout.
     - Every bench ran on the extracted cells at every corner in the whole
       .ci/run. Run in the .ci/run of commit 7af7f9f: no run voided.
   * - R20
     - The read voltage at ss_cold clears its floor by 5 mV nominal, while
       each clamp's OTA offset moves its bit line by 6.5 mV sigma, and no
       run under mismatch is made at ss_cold.
     - high
     - A binding project row on the nominal read voltage of the
       channel-level read bench, at least 0.174 V at ss_cold at -40 C and
       105 C, and 10 samples at each temperature within 0.15 V to 0.25 V.
     - read_voltage_target and read_voltage_mismatch, run by `signoff sim`
       on commit 3294d8f, extracted channel: 0.1551 V and 0.1535 V
       nominal, 11 reads of 40 under 0.15 V, both missed. With SAE at E1
       falling on a copy of commit 1dbaf2f: 0.1678 V and 0.1660 V nominal,
       missed, and every sample over 0.15 V; with the wider access device
       of commit 789f7b0 as well, 0.1715 V and 0.1702 V, missed, and every
       sample over 0.156 V (README). The whole path under mismatch at
       ss_cold was not run on these designs.
   * - R21
     - The top level joined the blocks with bare nets, while the outer
       channels' X and S wires run about 100 um and SAE, EQ_N and OLE
       cross all four channels.
     - high
     - A floorplan of the macro (scripts/floorplan.py) and a pi-ladder wire
       from it on every net between blocks (spice/wires.spice); the loop
       bench carries the farthest channel's X and S wires and the
       decision bench the macro's SAE wire.
     - read_voltage, clamp_phase_margin and access_time with the wires in.
       Run in the .ci/run of commit aac0ba1: read voltage 0.155 V at
       ss_cold, phase margin 58.2 deg at ff_hot, access 4.10 ns at
       ss_cold. read_voltage_mismatch is not built yet (signoff/pending).
   * - R22
     - The path simulated a Yosys map of the controller that the flow
       never builds.
     - medium
     - The controller netlist of the path, boot, reset and model benches
       is the flow's final netlist, converted with fillers and decaps left
       out; `make all` runs the flow once. The Yosys map is gone.
     - access_time, access_stretch and model_access_error_pct on it. Run
       in the .ci/run of commit aac0ba1: access 3.280 ns at tt,
       over the 3 ns stretch goal (printed as missed), model error
       0.89%.
   * - R23
     - A reset during a read returned the selects across a falling word
       line, an asynchronous release could leave registers on different
       edges, and a request during a read was dropped with no sign.
     - medium
     - Reset into the state after E2 with the selects returned at its E8,
       release through a two-flop synchroniser, requests refused while the
       READY output is low; the datasheet states it.
     - Controller bench: a request during a read, a reset during a read
       and a request at the first edge after release, each checked
       against a reference of the sequence (logic_bench, 0 failures), and
       the reset bench (R33). Run in the .ci/run of commit aac0ba1.
   * - R24
     - The loop bench printed no margin for a state without a unity
       crossing, the decision bench preset neither edge, the decoder
       checked one instant of each step, and the start-up row was shown
       to fail only with a start-up stuck on.
     - medium
     - Every failing branch of the loop bench prints pm_deg = 0; the
       decision bench presets both edges at both ends of the precharged
       common mode; the decoder bench takes the peak of every unselected
       word line over each window with RA one kit buffer behind WLEN and
       the idle peak over all the time WLEN is low; a second start-up
       fault, bias_startup_disabled, with the start-up device held off.
     - Each row at every corner, and the new fault. Run in the .ci/run of
       commit aac0ba1: bias_startup_disabled caught (no settling in 5 of 10 runs: tt on the 0.1 us ramp, ss_cold and fs_cold on both). The
       core starts alone at the hot corners, which note "Bias core starts
       without its start-up device when hot" records.
   * - R25
     - Pending rows that were not true, and missed budgets not listed.
     - medium
     - extracted_rppd_body deleted; read_voltage_margin, clamp_offset_budget
       and the supply row corrected; every missed budget listed.
     - signoff/pending, read against the .ci/run of commit aac0ba1,
       whose figures it quotes.
   * - R31
     - Ten more path runs and the hardened path would take the whole
       .ci/run near 300 CPU minutes.
     - high
     - The run cost is counted in reference path runs; the path deck sets
       the latch state in place of a priming read, the controller's clock
       tree is taken out, and truncation error is allowed twice the
       default. The read voltage under mismatch is judged on the
       channel-level read bench, 0.08 reference path runs a run against
       0.05 planned (signoff/pending, channel_read_run_budget).
     - The README's run-cost table, from the .ci/run of commit
       aac0ba1: 27.5 to 30.8 reference path runs against 23, a path run
       1.10 reference runs against 0.95 (signoff/pending,
       path_run_budget and ci_run_budget).
   * - R32
     - Hardening the controller and a reset synchroniser could take the
       supply current at tt past 800 uA.
     - medium
     - Requests refused on READY from the existing counter, the selects'
       return from the same counter, every register behind one of four
       kit gate cells, the clock tree taken out.
     - supply_current at tt with the hardened controller: 765.8 uA in
       the .ci/run of commit aac0ba1, against 765 uA planned
       (signoff/pending, supply_budget). The tt mismatch samples of `make
       mismatch` were not run on this design.
   * - R33
     - A reset at E1 of a read followed by a request at the first edge
       after release reconnects a pair across a falling word line.
     - high
     - Reset drops WLEN, SAE and OLE at once and enters the state after
       E2, so the selects return at its E8 and the request is taken at its
       E10.
     - reset_read and reset_peak_voltage on bench/reset.sp at ff_hot and
       ss_cold. Run in the .ci/run of commit aac0ba1: second word
       correct, peak cell voltage 0.216 at ff_hot and 0.208 at ss_cold V.
   * - R37
     - With both selects low during a reset every clamp loop opens, and at
       E8 the overdriven cascodes lift the lines to about 0.7 V.
     - high
     - Park gates in the column multiplexer join each clamp's S to its X
       while both selects are low; the drawn clamp is unchanged.
     - The parked state in the loop bench's phase margin, the reset bench
       and the boot bench's peak cell voltage over its whole run. Run in
       the .ci/run of commit aac0ba1: boot peak 0.210 V at
       ff_hot, phase margin 58.2 deg at its worst state.
   * - R38
     - A channel-level read deck with one read judges one clamp a sample,
       and one with its word line driven without the controller's RA
       register and the predecoder reads about 8 mV high.
     - high
     - bench/channel_read.sp reads both polarities with the word line from
       the controller's own registers through the whole decoder, SAE, OLE
       and EQ_N from its registers and port buffers through the top
       level's drivers and wires, the farthest channel's wires and the
       unselected pair.
     - Its least read voltage against the path's at the five corners, in
       the README: within 1.2 mV on commit 3294d8f, within 1.1 mV with
       SAE at E1 falling on a copy of commit 1dbaf2f, and within 1.3 mV on
       a copy of commit 789f7b0 with the wider access device. Row 15 on a line of
       low-resistance cells, which neither bench reads, is 2 mV to 3 mV
       lower (signoff/pending, far_row_full_line).
   * - R39
     - The hardened controller moves the charge of its clock input,
       about 23 uA, from the bench's buffer onto VDD.
     - medium
     - The supply by part counts the controller with its clock input, from
       the hardened path, before the read margin is designed.
     - `make supply` at tt on commit aac0ba1, in the README's supply
       table: 763.0 uA on VDD by part and 28.0 uA for the bench's CLK
       driver, its own current included, 791 uA with it against the
       plan's 765 uA (signoff/pending, supply_budget).
   * - R41
     - The run-cost count divided by its own path runs, so no saving in
       the path showed, and missed its own total.
     - medium
     - The count is in reference path runs: the path deck of commit
       cc3b600 at tt timed on the same machine (scripts/run_cost.py
       --reference), with faults at their benches' own rates.
     - The README's run-cost table from the .ci/run of commit
       aac0ba1, with the reference run named.
   * - R28
     - The clamp's OTA pair had no dummies and unequal drain junctions, the
       preamplifier's gate stack put EQ_N beside the C side only, the
       channel script copied leaf coordinates by hand, and the preamplifier
       schematic gave each NMOS as one device where two are drawn.
     - medium
     - OTA pair AABBBBAA between end dummies with equal drains, the
       preamplifier's stack mirrored about EQ_N with OUTP and OUTN apart,
       the channel placed from the leaves' own labels, schematics device
       for device, and one file of layout procedures (layout/common.tcl)
       that all four scripts source.
     - DRC, LVS and extraction of all four cells in
       signoff/sense_channel.toml and the offset row, in the .ci/run of
       commit 7598013 (README sections 5 and 8).
   * - R35
     - A bleed raised while the word line is up adds its own step to the
       sag that SAE samples.
     - medium
     - Not used. The read voltage is raised by sensing later (SAE on E1
       falling, through two delay cells) and by a wider access device,
       neither of which adds bias current.
     - read_voltage_target and read_voltage_vref on the channel-level
       read bench at ss_cold, -40 C and 105 C (R20).
   * - R36
     - The offset row passed under the sign-off draw only; other fixed
       draws gave -4.3 uA to -4.4 uA at 3 sigma.
     - high
     - A sigma of at most 1.0 uA at every corner, taken from the
       preamplifier mirrors after a breakdown by device group.
     - The offset row in the .ci/run of commit 7598013,
       and `make mismatch` under seed 7 on commit 4bc4412: sigma 1.08 uA
       at tt (200 samples), 1.03 uA at ss_cold and 1.09 uA at ff_hot (40
       each), over the 1.0 uA budget (signoff/pending, offset_budget).
   * - R40
     - Most of the offset lies outside the clamp OTA, so resizing the OTA
       alone can't reach the budget.
     - medium
     - The share of each device group measured first, then the
       preamplifier mirrors resized.
     - Note "Offset by device group": on the schematic at tt, 0.49 uA
       from the preamplifier's PMOS, 0.46 uA from its NMOS mirrors, 0.45
       uA from the OTA mirrors and 0.28 uA from the latch, of 0.85 uA.
   * - R29
     - The datasheet gave 512 bits and an earlier design's figures, 3 ns
       access among them.
     - medium
     - Figures from named runs of this design, or withdrawn.
     - Read against README section 4. The missing characteristics are
       not added yet.

Findings R26, R27, R30 and R34 have no bench, row or run in the
project yet.
