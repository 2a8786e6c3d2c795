* model control deck: controller outputs through their buffers, word line
* ---------------------------------------------------------------------------
* control.sp   SAE, OLE and word-line delays after the clock edge
* ---------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include "$PROJECT/spice/wires.spice"

.option klu reltol=1e-3

* ----- word-line load ------------------------------------------------------
* Sixteen access gates behind the line's 32 Ohm and 6.4 fF, as in the
* decoder bench
.subckt wordline_load WL FAR VSS
Rw  WL  FAR 32
XCw FAR VSS cparasitic c=6.4f
XMg VSS FAR VSS VSS sg13_lv_nmos w=24u l=0.13u ng=16 ad=4.56p as=5.01p pd=30.08u ps=33.68u
.ends wordline_load

* ----- supplies ------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vbch    vddb    0       {vdd}

* ----- clock, reset, request and address through kit buffers ---------------
* The same squared sine as the path bench, rising 0.5 ns after each even
* nanosecond. Reset ends just before the first edge. The synchroniser and the
* reset's own sequence hold READY low until the tenth edge, which reads word
* 31 (E0), and SAE rises at the eleventh (E1).
Vclk    clk_s   0       sin({vdd/2} {vdd/2} 500meg 0 0 -90)
Vrst    rst_s   0       pwl(0 0 0.1n 0 0.15n {vdd})
Xbclk   clk     clk_s   vddb    0       sg13g2_buf_4
Xbrst   rst_n   rst_s   vddb    0       sg13g2_buf_1
Xbreq   req     vddb    vddb    0       sg13g2_buf_1
Xba     addr    vddb    vddb    0       sg13g2_buf_1

Xctrl   vdd 0 clk rst_n req addr addr addr addr addr ra0 ra1 ra2 ra3
+       wlen sel0 sel1 eq_n sae ole valid ready read_ctrl

* ----- control line drivers and wires, as in the top level -----------------
Xwcsae  sae     sae_w   0       wire_ctrl_sae
Xwcole  ole     ole_w   0       wire_ctrl_ole
Xlsae   sae_m   sae_w   vdd     0       sg13g2_dlygate4sd3_1
Xlsae2  sae_l   sae_m   vdd     0       sg13g2_dlygate4sd2_1
Xdsae   sae_d   sae_l   vdd     0       sg13g2_buf_8
Xlole   ole_l   ole_w   vdd     0       sg13g2_dlygate4sd2_1
Xdole   ole_d   ole_l   vdd     0       sg13g2_buf_2
Xwsae   sae_d   sae0    sae1    sae2    sae3    0       wire_sae
Xwole   ole_d   ole0    ole1    ole2    ole3    0       wire_ole

* ----- loads: a latch on each SAE tap, a D latch on each OLE tap -----------
* Channel 0 sits at the far end of both lines, and its taps are timed.
Xl0     vdd 0 vdd 0 sae0 q0 qb0 sense_latch
Xl1     vdd 0 vdd 0 sae1 q1 qb1 sense_latch
Xl2     vdd 0 vdd 0 sae2 q2 qb2 sense_latch
Xl3     vdd 0 vdd 0 sae3 q3 qb3 sense_latch
Xh0     qh0 q0 ole0 vdd 0 sg13g2_dlhq_1
Xh1     qh1 q1 ole1 vdd 0 sg13g2_dlhq_1
Xh2     qh2 q2 ole2 vdd 0 sg13g2_dlhq_1
Xh3     qh3 q3 ole3 vdd 0 sg13g2_dlhq_1

* ----- decoder and word lines ----------------------------------------------
Xwra0   ra0     ra0_w   0       wire_ra0
Xwra1   ra1     ra1_w   0       wire_ra1
Xwra2   ra2     ra2_w   0       wire_ra2
Xwra3   ra3     ra3_w   0       wire_ra3
Xwwlen  wlen    wlen_w  0       wire_wlen
Xdec    vdd 0 ra0_w ra1_w ra2_w ra3_w wlen_w
+       wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 row_decoder
Xw0     wl0  far0  0 wordline_load
Xw1     wl1  far1  0 wordline_load
Xw2     wl2  far2  0 wordline_load
Xw3     wl3  far3  0 wordline_load
Xw4     wl4  far4  0 wordline_load
Xw5     wl5  far5  0 wordline_load
Xw6     wl6  far6  0 wordline_load
Xw7     wl7  far7  0 wordline_load
Xw8     wl8  far8  0 wordline_load
Xw9     wl9  far9  0 wordline_load
Xw10    wl10 far10 0 wordline_load
Xw11    wl11 far11 0 wordline_load
Xw12    wl12 far12 0 wordline_load
Xw13    wl13 far13 0 wordline_load
Xw14    wl14 far14 0 wordline_load
Xw15    wl15 far15 0 wordline_load

.control
save v(vdd) v(clk) v(sae0) v(ole0) v(far15)
tran 20p 25n
let half = v(vdd)[0] / 2
let e0 = -1
let e1 = -1
let e1f = -1
let wl_at = -1
let sae_at = -1
let ole_at = -1
meas tran e0 when v(clk)=$&half rise=10
meas tran e1 when v(clk)=$&half rise=11
meas tran e1f when v(clk)=$&half fall=11
meas tran wl_at when v(far15)=$&half rise=1
meas tran sae_at when v(sae0)=$&half rise=1
meas tran ole_at when v(ole0)=$&half rise=1
let wordline_delay_s = wl_at - e0
* SAE and OLE launch on E1 falling
let sae_delay_s = sae_at - e1f
let ole_delay_s = ole_at - e1f
let clock_period_s = e1 - e0
echo "wordline_delay_s = $&wordline_delay_s"
echo "sae_delay_s = $&sae_delay_s"
echo "ole_delay_s = $&ole_delay_s"
echo "clock_period_s = $&clock_period_s"

* Run time
rusage all
.endc
.end
