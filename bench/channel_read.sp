* channel_read bench: one sense channel reads both polarities on channel 0's lines
* ---------------------------------------------------------------------------
* channel_read.sp   read voltage of both clamps of one channel
* ---------------------------------------------------------------------------
.include ../spice/bitcell.spice
.include ../spice/array_channel0.spice
.include ../spice/clamp.spice
.include ../spice/preamp.spice
.include ../spice/sense_latch.spice
.include ../spice/bias.spice
.include ../spice/sense_channel.spice
.include ../build/netlist/row_decoder.spice
.include ../build/netlist/col_mux.spice
.include ../spice/wires.spice

.param vdd=1.2 vref=0.2
* Newton tolerances of the path bench, at the default truncation error. A
* run at reltol 1e-4 with 10 ps steps (20 ps at most) gave read voltages
* within 0.1 mV of these at tt and ss_cold. The path bench's trtol=14 read
* 0.9 mV higher at ss_cold with SAE at E1 rising, since SAE came 60 ps
* early.
.option reltol=1e-3 vntol=1e-4 abstol=1e-9 klu

* ----- Launch edges --------------------------------------------------------
* Times from E0 of the clock edges at which WLEN, EQ_N and SAE (with OLE)
* are set and cleared, 0.5 ns before the edges themselves. Each register's
* clock must match: step_clock for a rising edge, step_fall for a falling
* one. step_last is the last rising edge that the step gate passes.
.param wlen_set=0  wlen_clear=4n
.param eq_set=2n   eq_clear=6n
.param sae_set=3n  sae_clear=5n
.param step_last=6n
Xrwlen  wlen_q  step_clock    nwlen   rst_b vdd 0 sg13g2_dfrbpq_2
Xreq    eq_q    step_clock    neq     rst_b vdd 0 sg13g2_dfrbpq_2
Xrsae   sae_q   step_fall     nsae    rst_b vdd 0 sg13g2_dfrbpq_2

* E0 of both reads, 0.5 ns before their clock edges as in the path bench
.param first=4n
.param second={first + 20n}

* ----- Supplies ------------------------------------------------------------
Vdd   vdd    0      {vdd}
Vbch  vddb   0      {vdd}
Vref  vref_s 0      {vref}
Rref  vref_s vref   1k

* ----- Clock and reset -----------------------------------------------------
* Clock squared by a kit buffer as in the path bench, rising edges 0.5 ns
* after each even nanosecond. Reset holds every register through the
* operating point.
Vclk  clk_s  0 sin({vdd/2} {vdd/2} 500meg 0 0 -90)
Vrst  rst_s  0 pwl(0 0 0.01n 0 0.06n {vdd})
Xbclk clk    clk_s  vddb 0 sg13g2_buf_4
Rrst  rst_s  rst_b  1k

* ----- Register inputs -----------------------------------------------------
* The controller's gate enables and next-state logic as the read sequence
* sets them, each through 1 kOhm. A gate enable opens in the high phase
* before its edge and closes in the high phase after it. The selects return
* at E8 of the reset sequence, 4 ns before the first E0.
Vgstep  gstep_s  0 pwl(0 0 {first-0.8n} 0 {first-0.75n} {vdd}
+                     {first+step_last+1n} {vdd} {first+step_last+1.05n} 0
+                     {second-0.8n} 0 {second-0.75n} {vdd}
+                     {second+step_last+1n} {vdd} {second+step_last+1.05n} 0)
Vgaddr  gaddr_s  0 pwl(0 0 {first-0.8n} 0 {first-0.75n} {vdd} {first+1n} {vdd} {first+1.05n} 0
+                     {second-0.8n} 0 {second-0.75n} {vdd} {second+1n} {vdd} {second+1.05n} 0)
Vgsel   gsel_s   0 pwl(0 {vdd} 1n {vdd} 1.05n 0
+                     {first-0.8n} 0 {first-0.75n} {vdd} {first+1n} {vdd} {first+1.05n} 0
+                     {first+15.2n} 0 {first+15.25n} {vdd} {first+17n} {vdd} {first+17.05n} 0
+                     {second-0.8n} 0 {second-0.75n} {vdd} {second+1n} {vdd} {second+1.05n} 0)
Vnwlen  nwlen_s  0 pwl(0 0 {first+wlen_set-1n} 0 {first+wlen_set-0.95n} {vdd}
+                     {first+wlen_clear-1n} {vdd} {first+wlen_clear-0.95n} 0
+                     {second+wlen_set-1n} 0 {second+wlen_set-0.95n} {vdd}
+                     {second+wlen_clear-1n} {vdd} {second+wlen_clear-0.95n} 0)
Vneq    neq_s    0 pwl(0 0 {first+eq_set-1n} 0 {first+eq_set-0.95n} {vdd}
+                     {first+eq_clear-1n} {vdd} {first+eq_clear-0.95n} 0
+                     {second+eq_set-1n} 0 {second+eq_set-0.95n} {vdd}
+                     {second+eq_clear-1n} {vdd} {second+eq_clear-0.95n} 0)
Vnsae   nsae_s   0 pwl(0 0 {first+sae_set-1n} 0 {first+sae_set-0.95n} {vdd}
+                     {first+sae_clear-1n} {vdd} {first+sae_clear-0.95n} 0
+                     {second+sae_set-1n} 0 {second+sae_set-0.95n} {vdd}
+                     {second+sae_clear-1n} {vdd} {second+sae_clear-0.95n} 0)
Vnra    nra_s    0 {vdd}
Vnra3   nra3_s   0 pwl(0 {vdd} {second-1n} {vdd} {second-0.95n} 0)
Vnsel0  nsel0_s  0 pwl(0 {vdd} {first-1n} {vdd} {first-0.95n} 0 {first+1n} 0 {first+1.05n} {vdd})
Vnsel1  nsel1_s  0 pwl(0 {vdd} {second-1n} {vdd} {second-0.95n} 0 {second+1n} 0 {second+1.05n} {vdd})
Rgstep  gstep_s  gstep  1k
Rgaddr  gaddr_s  gaddr  1k
Rgsel   gsel_s   gsel   1k
Rnwlen  nwlen_s  nwlen  1k
Rneq    neq_s    neq    1k
Rnsae   nsae_s   nsae   1k
Rnsel0  nsel0_s  nsel0  1k
Rnsel1  nsel1_s  nsel1  1k
Rnra0   nra_s    nra0   1k
Rnra1   nra_s    nra1   1k
Rnra2   nra_s    nra2   1k
Rnra3   nra3_s   nra3   1k

* ----- Controller registers ------------------------------------------------
* The cells of the flow's final netlist, on the macro supply: each group's
* gate cell, register and port buffer, and the rebuffers on the same nets.
* The VALID register stands as a load on the step clock. The WLEN, EQ_N and
* SAE registers are with the launch edges, and SAE and OLE share one. The
* flow resizes these cells whenever the controller changes, and they are
* copied here by hand, so make test checks them against its netlist.
Xgstep  step_clock    clk        gstep  vdd 0 sg13g2_lgcp_1
Xgaddr  address_clock clk        gaddr  vdd 0 sg13g2_lgcp_1
Xgsel   select_clock  clk        gsel   vdd 0 sg13g2_lgcp_1
Xfall   step_fall     step_clock  vdd 0 sg13g2_inv_1
Xrvalid valid_q       step_clock  0       rst_b vdd 0 sg13g2_dfrbpq_1

Xrra0   ra0_q   address_clock nra0    rst_b vdd 0 sg13g2_dfrbpq_1
Xrra1   ra1_q   address_clock nra1    rst_b vdd 0 sg13g2_dfrbpq_1
Xrra2   ra2_q   address_clock nra2    rst_b vdd 0 sg13g2_dfrbpq_2
Xrra3   ra3_q   address_clock nra3    rst_b vdd 0 sg13g2_dfrbpq_1
Xrsel0  sel0_q  select_clock  nsel0   rst_b vdd 0 sg13g2_dfrbpq_1
Xrsel1  sel1_q  select_clock  nsel1   rst_b vdd 0 sg13g2_dfrbpq_1

Xowlen  wlen    wlen_q  vdd 0 sg13g2_buf_2
Xrbwlen wlen_rb wlen_q  vdd 0 sg13g2_buf_1
Xosae   sae     sae_q   vdd 0 sg13g2_buf_2
Xoole   ole     sae_q   vdd 0 sg13g2_buf_2
Xoeq    eq_n    eq_q    vdd 0 sg13g2_buf_2
Xrbeq   eq_rb   eq_q    vdd 0 sg13g2_buf_1
Xora0   ra0     ra0_q   vdd 0 sg13g2_buf_2
Xora1   ra1     ra1_q   vdd 0 sg13g2_buf_2
Xora2   ra2     ra2_q   vdd 0 sg13g2_buf_8
Xora3   ra3     ra3_q   vdd 0 sg13g2_buf_2
Xosel0  sel0    sel0_q  vdd 0 sg13g2_buf_2
Xosel1  sel1    sel1_q  vdd 0 sg13g2_buf_2

* ----- Control-line drivers and wires --------------------------------------
* As in the top level, each line with its four taps. Only channel 0 and
* its multiplexer hang on them.
Xwire_ctrl_sel0 sel0 sel0_w 0 wire_ctrl_sel0
Xwire_ctrl_sel1 sel1 sel1_w 0 wire_ctrl_sel1
Xwire_ctrl_eq_n eq_n eq_n_w 0 wire_ctrl_eq_n
Xwire_ctrl_sae  sae  sae_w  0 wire_ctrl_sae
Xwire_ctrl_ole  ole  ole_w  0 wire_ctrl_ole

Xssel0 sel0_l sel0_w vdd 0 sg13g2_dlygate4sd3_1
Xssel1 sel1_l sel1_w vdd 0 sg13g2_dlygate4sd3_1
Xosl0  sel0_o sel0_w sel0_l vdd 0 sg13g2_or2_1
Xosl1  sel1_o sel1_w sel1_l vdd 0 sg13g2_or2_1
Xdsel0 sel0_d sel0_o vdd 0 sg13g2_buf_4
Xdsel1 sel1_d sel1_o vdd 0 sg13g2_buf_4
Xdeq   eq_n_d eq_n_w vdd 0 sg13g2_buf_4
Xlsae  sae_m  sae_w  vdd 0 sg13g2_dlygate4sd3_1
Xlsae2 sae_l  sae_m  vdd 0 sg13g2_dlygate4sd2_1
Xdsae  sae_d  sae_l  vdd 0 sg13g2_buf_8
Xlole  ole_l  ole_w  vdd 0 sg13g2_dlygate4sd2_1
Xdole  ole_d  ole_l  vdd 0 sg13g2_buf_2

Xwire_sel0 sel0_d sel0_0 sel0_1 sel0_2 sel0_3 0 wire_sel0
Xwire_sel1 sel1_d sel1_0 sel1_1 sel1_2 sel1_3 0 wire_sel1
Xwire_eq_n eq_n_d eq_n_0 eq_n_1 eq_n_2 eq_n_3 0 wire_eq_n
Xwire_sae  sae_d  sae_0  sae_1  sae_2  sae_3  0 wire_sae
Xwire_ole  ole_d  ole_0  ole_1  ole_2  ole_3  0 wire_ole

* ----- Bias and reference --------------------------------------------------
Xbias vdd 0 vref vbp vbn bias
Xwire_vref vref vref_0 vref_1 vref_2 vref_3 0 wire_vref
Xwire_vbp  vbp  vbp_0  vbp_1  vbp_2  vbp_3  0 wire_vbp
Xwire_vbn  vbn  vbn_0  vbn_1  vbn_2  vbn_3  0 wire_vbn

* ----- Decoder and channel 0's bit lines -----------------------------------
* Word 31 (row 15) against its inverse in every other row, then word 14
* (row 7) on a line whose other cells all hold the low resistance: the
* path bench's second pattern on channel 0, where word 14 gives the path's
* lowest read voltage. Row 15 on such a line reads 2 to 3 mV lower, a case
* the path does not read (note "Channel-level read against the path").
Xwire_ra0  ra0  ra0_w  0 wire_ra0
Xwire_ra1  ra1  ra1_w  0 wire_ra1
Xwire_ra2  ra2  ra2_w  0 wire_ra2
Xwire_ra3  ra3  ra3_w  0 wire_ra3
Xwire_wlen wlen wlen_w 0 wire_wlen
Xdec vdd 0 ra0_w ra1_w ra2_w ra3_w wlen_w
+    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 row_decoder
Xarr bl0 bl1 bl2 bl3
+    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+    0 array_channel0 far_word=0 background=15

* ----- Multiplexer, wires and channel --------------------------------------
Xmux vdd 0 bl0 bl1 bl2 bl3 sel0_0 sel1_0 xt st xc sc col_mux
Xwire_xt0 xt xt_c 0 wire_xt0
Xwire_st0 st st_c 0 wire_st0
Xwire_xc0 xc xc_c 0 wire_xc0
Xwire_sc0 sc sc_c 0 wire_sc0
Xch vdd 0 vref_0 vbp_0 vbn_0 xt_c st_c xc_c sc_c eq_n_0 sae_0 ole_0 dout_c sense_channel
Xwire_dout0 dout_c dout 0 wire_dout0

* DOUT load, a kit gate and 10 fF
Xload  dout_n dout vddb 0 sg13g2_inv_1
XCload dout   0    cparasitic c=10f

* ----- Latch state ---------------------------------------------------------
* The SR latch starts at 1, the inverse of the first word's bit, and OLE is
* held high through the operating point only, so the output latch takes it.
.ic v(xch.q)={vdd}
.ic v(xch.qb)=0
.ic v(ole_d)={vdd}

.control
save v(vdd) v(sae_0) v(dout) v(xarr.bl3_15) v(xarr.xr15c3.mid) v(xarr.bl0_7) v(xarr.xr7c0.mid)

let first = 4n
let tstop = first + 27.5n
tran 0.07n $&tstop

meas tran vsup find v(vdd) at=1n
let vh = vsup / 2

* ----- Reads ---------------------------------------------------------------
* Word 31 reads 0 from its C cell on BL3 of row 15, word 14 reads 1 from its
* T cell on BL0 of row 7. DOUT must cross after E0 and hold the bit 7 ns
* after it, once OLE has closed.
let reads_ok = 0
let read = 0
while read < 2
  let e0 = first + 20n * read
  let row = 15 - 8 * read
  let col = 3 - 3 * read
  let expect = read
  let sample = e0 + 7n

* Voltage across the low-resistance cell at SAE rising on the channel's pin
  let sae_at = -1
  meas tran sae_at when v(sae_0)=$&vh rise=1 td=$&e0
  let vcell = 0
  if sae_at > 0
    let across = v(xarr.bl{$&col}_{$&row}) - v(xarr.xr{$&row}c{$&col}.mid)
    meas tran vcell find across at=$&sae_at
  end
  echo "vcell_v = $&vcell"

  let right = 1
  let dout_at = -1
  meas tran dout_at when v(dout)=$&vh cross=1 td=$&e0
  if dout_at < 0 | dout_at > sample
    let right = 0
  end
  meas tran dbit find v(dout) at=$&sample
  let got = 0
  if dbit > vh
    let got = 1
  end
  if got <> expect
    let right = 0
  end
  echo "read $&read: row $&row column $&col, SAE at $&sae_at s, DOUT $&got at $&dout_at s"
  let reads_ok = reads_ok + right
  let read = read + 1
end

echo "reads_ok = $&reads_ok"

* Run time, for the run-cost table
rusage all
.endc
.end
