* decoder bench: row decoder on the read cycle, one-hot, idle, rise and fall
* ---------------------------------------------------------------------------
* decoder.sp   row decoder timing and force gate resistance
* ---------------------------------------------------------------------------
.include ../build/netlist/row_decoder.spice
.include ../build/netlist/col_mux.spice

.param vdd=1.2 vref=0.2
* Newton tolerance of the boot and offset benches; wl_ns reads 2% later than
* at the configuration's 1e-4 (0.348 against 0.341 ns at tt) in two thirds
* of the time
.option reltol=5e-4

* ----- Word-line load ------------------------------------------------------
* Sixteen access gates, lumped at the far end behind the line's 32 Ohm and
* 6.4 fF. The wire's own RC is about 1 ps, so the driver sets both edges.
* Drain and source sit at VSS, where a selected cell's MID node is.
.subckt wordline_load WL FAR VSS
Rw  WL  FAR 32
XCw FAR VSS cparasitic c=6.4f
XMg VSS FAR VSS VSS sg13_lv_nmos w=24u l=0.13u ng=16 ad=4.56p as=5.01p pd=30.08u ps=33.68u
.ends wordline_load

* ----- Supply and inputs ---------------------------------------------------
VDD  vdd  0 {vdd}
Vdec vdec 0 {vdd}

* One read every 20 ns, as the controller makes them: RA and WLEN change
* at E0, WLEN falls 4 ns later. RA counts 0 to 15.
Vra0 ra0_src 0 pulse(0 {vdd} 21n  50p 50p 19.95n  40n)
Vra1 ra1_src 0 pulse(0 {vdd} 41n  50p 50p 39.95n  80n)
Vra2 ra2_src 0 pulse(0 {vdd} 81n  50p 50p 79.95n  160n)
Vra3 ra3_src 0 pulse(0 {vdd} 161n 50p 50p 159.95n 320n)
Vwlen wlen_src 0 pulse(0 {vdd} 1n 50p 50p 3.95n 20n)

* Kit buffers stand in for the controller outputs
* RA and WLEN leave the controller through one clock-gate cell each, and
* OpenSTA on the routed controller with the flow's 5% derate puts the
* latest RA bit (late) 61 ps after the earliest WLEN (early) at the slow
* library corner and 30 ps after it at the fast one. Each RA bit passes one
* kit buffer more than WLEN, whose delay follows the corner as that spread
* does. With the buffers' load difference RA reaches the decoder 73 ps
* (ff_hot) to 146 ps (ss_cold) after WLEN, printed as ra_lag_ns.
Xbra0  ra0b ra0_src  vdd 0 sg13g2_buf_1
Xbra1  ra1b ra1_src  vdd 0 sg13g2_buf_1
Xbra2  ra2b ra2_src  vdd 0 sg13g2_buf_1
Xbra3  ra3b ra3_src  vdd 0 sg13g2_buf_1
Xsra0  ra0  ra0b     vdd 0 sg13g2_buf_1
Xsra1  ra1  ra1b     vdd 0 sg13g2_buf_1
Xsra2  ra2  ra2b     vdd 0 sg13g2_buf_1
Xsra3  ra3  ra3b     vdd 0 sg13g2_buf_1
Xbwlen wlen wlen_src vdd 0 sg13g2_buf_1

* ----- Decoder and word lines ----------------------------------------------
Xdec vdec 0 ra0 ra1 ra2 ra3 wlen
+    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 row_decoder
Xl0  wl0   far0   0 wordline_load
Xl1  wl1   far1   0 wordline_load
Xl2  wl2   far2   0 wordline_load
Xl3  wl3   far3   0 wordline_load
Xl4  wl4   far4   0 wordline_load
Xl5  wl5   far5   0 wordline_load
Xl6  wl6   far6   0 wordline_load
Xl7  wl7   far7   0 wordline_load
Xl8  wl8   far8   0 wordline_load
Xl9  wl9   far9   0 wordline_load
Xl10 wl10  far10  0 wordline_load
Xl11 wl11  far11  0 wordline_load
Xl12 wl12  far12  0 wordline_load
Xl13 wl13  far13  0 wordline_load
Xl14 wl14  far14  0 wordline_load
Xl15 wl15  far15  0 wordline_load

* ----- Force gates at the cell current -------------------------------------
* Each pair is selected in its own multiplexer, so every force gate
* carries 20 uA alone into a bit line held at VREF.
Vfbl fbl 0 {vref}
Xforce0 vdd 0 fbl fbl fbl fbl vdd 0 fxt0 fst0 fxc0 fsc0 col_mux
Xforce1 vdd 0 fbl fbl fbl fbl 0 vdd fxt1 fst1 fxc1 fsc1 col_mux
Ixt0 0 fxt0 20u
Ixc0 0 fxc0 20u
Ixt1 0 fxt1 20u
Ixc1 0 fxc1 20u

.control
save v(vdd) i(vdec) v(wlen) v(ra0) v(fbl) v(fxt0) v(fxc0) v(fxt1) v(fxc1)
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(far{$row})
end

* ----- Force gates ---------------------------------------------------------
op
let force = vector(4)
let force[0] = (v(fxt0) - v(fbl)) / 20u
let force[1] = (v(fxc0) - v(fbl)) / 20u
let force[2] = (v(fxt1) - v(fbl)) / 20u
let force[3] = (v(fxc1) - v(fbl)) / 20u
let force_ohm = vecmax(force)
print force_ohm

* ----- Sixteen reads -------------------------------------------------------
tran 0.1n 321n 0 0.5n
let vsup = mean(v(vdd))
let vhalf = vsup / 2
let v90 = 0.9 * vsup
let vh10 = 0.1 * vsup

meas tran charge integ i(vdec) from=1n to=321n
let decoder_ua = -charge / 16 / 20n * 1e6

* A word line counts as high above 0.1 V. At ff_hot an access device with
* 0.2 V on its drain passes 10 nA there, 5% of a high-resistance cell's
* read current, and eight times its own leakage with the gate at VSS.
let wl_on = 0.1

* Each step runs from its E0 to the next. The rise is timed from the later
* of WLEN and RA at the decoder, since RA0 changes at every step but the
* first. The addressed line must be up before WLEN falls, and no other line
* may pass wl_on at any time of the step. While WLEN is low no line may
* pass wl_on either, except the line just deselected, which falls slowly on
* purpose and is judged from its crossing of wl_on on. A line that never
* gets there fails the step.
let rise_worst = 0
let fall_worst = 0
let onehot_ok = 0
let idle_ok = 0
let unselected_peak_v = 0
let idle_peak_v = 0
let ra_lag = 0
foreach address 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = 1n + 20n * $address
  let stop = start + 20n
  let fall = start + 3.9n
  meas tran wlen_up when v(wlen)=$&vhalf rise=1 td=$&start
  meas tran ra_edge when v(ra0)=$&vhalf cross=1 td=$&start
  meas tran line_up when v(far{$address})=$&v90 rise=1 td=$&start
  let inputs = wlen_up
  if ra_edge > wlen_up & ra_edge < start + 2n
    let inputs = ra_edge
    let ra_lag = ra_lag + (ra_edge - wlen_up - ra_lag) * (ra_edge - wlen_up gt ra_lag)
  end
  let rise = line_up - inputs
  meas tran down trig v(wlen) val=$&vhalf td=$&start fall=1 targ v(far{$address}) val=$&vh10 td=$&start fall=1
  meas tran addressed find v(far{$address}) at=$&fall
  meas tran wlen_low when v(wlen)=$&vhalf fall=1 td=$&start
  let deselected = -1
  meas tran deselected when v(far{$address})=$&wl_on fall=1 td=$&wlen_low

  let others = 0
  let quiet = 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $row <> $address
      meas tran peak max v(far{$row}) from=$&start to=$&stop
      meas tran idle max v(far{$row}) from=$&wlen_low to=$&stop
      let others = others + (peak - others) * (peak gt others)
      let quiet = quiet + (idle - quiet) * (idle gt quiet)
    end
  end
  let idle = vsup
  if deselected > wlen_low
    meas tran idle max v(far{$address}) from=$&deselected to=$&stop
  end
  let quiet = quiet + (idle - quiet) * (idle gt quiet)

  let rise_worst = rise_worst + (rise - rise_worst) * (rise gt rise_worst)
  let fall_worst = fall_worst + (down - fall_worst) * (down gt fall_worst)
  let unselected_peak_v = unselected_peak_v + (others - unselected_peak_v) * (others gt unselected_peak_v)
  let idle_peak_v = idle_peak_v + (quiet - idle_peak_v) * (quiet gt idle_peak_v)
  let onehot_ok = onehot_ok + ((addressed gt v90) and (others lt wl_on))
  let idle_ok = idle_ok + (quiet lt wl_on)
end

let wl_ns = rise_worst * 1e9
let wl_fall_ns = fall_worst * 1e9
let ra_lag_ns = ra_lag * 1e9
print onehot_ok idle_ok wl_ns wl_fall_ns decoder_ua unselected_peak_v idle_peak_v ra_lag_ns

* Run time, for the run-cost table
rusage all
.endc
.end
