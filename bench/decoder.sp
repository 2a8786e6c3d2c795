* decoder bench: row decoder into the array, one-hot and word-line delay
* ---------------------------------------------------------------------------
* decoder.sp   row decoder timing and force gate resistance
* ---------------------------------------------------------------------------
.include ../spice/bitcell.spice
.include ../spice/array.spice
.include ../build/netlist/row_decoder.spice
.include ../build/netlist/col_mux.spice

.param vdd=1.2 vref=0.2

* ----- Supply and inputs ---------------------------------------------------
VDD vdd 0 {vdd}
Vdec vdec 0 {vdd}

* RA counts through all 16 addresses twice, one address each 2 ns from 1 ns.
* The first 16 steps pulse WLEN after RA has settled, the last 16 hold
* WLEN high so that RA alone selects the row.
Vra0 ra0_src 0 pulse(0 {vdd} 3n  50p 50p 1.95n  4n)
Vra1 ra1_src 0 pulse(0 {vdd} 5n  50p 50p 3.95n  8n)
Vra2 ra2_src 0 pulse(0 {vdd} 9n  50p 50p 7.95n  16n)
Vra3 ra3_src 0 pulse(0 {vdd} 17n 50p 50p 15.95n 32n)
Vwlen wlen_src 0 pwl(0 0
+ 1.60n 0 1.65n {vdd}  2.60n {vdd}  2.65n 0   3.60n 0 3.65n {vdd}  4.60n {vdd}  4.65n 0
+ 5.60n 0 5.65n {vdd}  6.60n {vdd}  6.65n 0   7.60n 0 7.65n {vdd}  8.60n {vdd}  8.65n 0
+ 9.60n 0 9.65n {vdd} 10.60n {vdd} 10.65n 0  11.60n 0 11.65n {vdd} 12.60n {vdd} 12.65n 0
+ 13.60n 0 13.65n {vdd} 14.60n {vdd} 14.65n 0  15.60n 0 15.65n {vdd} 16.60n {vdd} 16.65n 0
+ 17.60n 0 17.65n {vdd} 18.60n {vdd} 18.65n 0  19.60n 0 19.65n {vdd} 20.60n {vdd} 20.65n 0
+ 21.60n 0 21.65n {vdd} 22.60n {vdd} 22.65n 0  23.60n 0 23.65n {vdd} 24.60n {vdd} 24.65n 0
+ 25.60n 0 25.65n {vdd} 26.60n {vdd} 26.65n 0  27.60n 0 27.65n {vdd} 28.60n {vdd} 28.65n 0
+ 29.60n 0 29.65n {vdd} 30.60n {vdd} 30.65n 0  31.60n 0 31.65n {vdd})

* Kit buffers stand in for the controller outputs
Xbra0  ra0  ra0_src  vdd 0 sg13g2_buf_1
Xbra1  ra1  ra1_src  vdd 0 sg13g2_buf_1
Xbra2  ra2  ra2_src  vdd 0 sg13g2_buf_1
Xbra3  ra3  ra3_src  vdd 0 sg13g2_buf_1
Xbwlen wlen wlen_src vdd 0 sg13g2_buf_1

* ----- Decoder and array ---------------------------------------------------
Xdec vdec 0 ra0 ra1 ra2 ra3 wlen
+    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 row_decoder

* Bit lines held near VREF through 100 Ohm, as the clamps would hold them
Vbl blsrc 0 {vref}
Rbl blsrc bl 100
Xarr bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl
+    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0
+    array far_word=10 background=5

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
save v(vdd) i(vdec) v(ra0) v(wlen) v(fbl) v(fxt0) v(fxc0) v(fxt1) v(fxc1)
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xarr.wl{$row}_15)
end

* Force gates
op
let force = vector(4)
let force[0] = (v(fxt0) - v(fbl)) / 20u
let force[1] = (v(fxc0) - v(fbl)) / 20u
let force[2] = (v(fxt1) - v(fbl)) / 20u
let force[3] = (v(fxc1) - v(fbl)) / 20u
let force_ohm = vecmax(force)
print force_ohm

* Word lines over both phases
tran 5p 66n
let vsup = mean(v(vdd))
let vhalf = vsup / 2
let v90 = 0.9 * vsup
let high = 0 * time
let low = 0 * time
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let high = high + (v(xarr.wl{$row}_15) gt 0.9 * vsup)
  let low = low + (v(xarr.wl{$row}_15) lt 0.1 * vsup)
end

* Phase A, WLEN pulses on a settled address
* Each step is one read, so its charge gives the current at one read in 20 ns.
meas tran charge_a integ i(vdec) from=1n to=33n
let decoder_ua = -charge_a / 16 / 20n * 1e6
let worst = 0
let idle_ok = 0
let pass = vector(16)
foreach address 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = 1n + 2n * $address
  let before = start + 0.5n
  let sample = start + 1.5n
  meas tran delay_a trig v(wlen) val=$&vhalf td=$&start rise=1 targ v(xarr.wl{$address}_15) val=$&v90 td=$&start rise=1
  meas tran lows_idle find low at=$&before
  meas tran highs find high at=$&sample
  meas tran lows find low at=$&sample
  meas tran addressed find v(xarr.wl{$address}_15) at=$&sample
  let worst = worst + (delay_a - worst) * (delay_a gt worst)
  let idle_ok = idle_ok + (lows_idle eq 16)
  let pass[$address] = (highs eq 1) and (lows eq 15) and (addressed gt v90)
end

* Phase B, RA steps with WLEN high
let onehot_ok = 0
foreach address 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = 33n + 2n * $address
  let sample = start + 1.9n
  meas tran delay_b trig v(ra0) val=$&vhalf td=$&start cross=1 targ v(xarr.wl{$address}_15) val=$&v90 td=$&start rise=1
  meas tran highs find high at=$&sample
  meas tran lows find low at=$&sample
  meas tran addressed find v(xarr.wl{$address}_15) at=$&sample
  let worst = worst + (delay_b - worst) * (delay_b gt worst)
  let onehot_ok = onehot_ok + (pass[$address] and (highs eq 1) and (lows eq 15) and (addressed gt v90))
end

let wl_ns = worst * 1e9
print onehot_ok idle_ok wl_ns decoder_ua
.endc
.end
