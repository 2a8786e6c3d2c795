* boot bench: first read after the supply ramp, reset released at its limit
* ---------------------------------------------------------------------------
* VDD and VREF ramp from zero in 0.1 us. RST_N is released 1 us after the
* ramp ends, the least the datasheet allows, and word 0 is read at the next
* clock edge with no priming read. The clock starts 5 ns before the release,
* so the long settling runs with no clock activity to simulate.
* ---------------------------------------------------------------------------
.include ../spice/lovtwin.spice

.param ramp=0.1u release=1.1u
.param far_word=15 background=5
.option reltol=5e-4 klu

* Supplies and reference, ramped together
Vdd   vdd    0 pwl(0 0 {ramp} {vdd})
Vbch  vddb   0 pwl(0 0 {ramp} {vdd})
Vref  vref_s 0 pwl(0 0 {ramp} {vref})
Rref  vref_s vref 1k

* Clock, reset, request and address through kit buffers
Vclk  clk_s  0 pulse(0 {vdd} {release - 5n} 50p 50p 0.95n 2n)
Vrst  rst_s  0 pwl(0 0 {release} 0 {release + 50p} {vdd})
Vreq  req_s  0 pwl(0 0 {release} 0 {release + 50p} {vdd})
Xbclk clk   clk_s vddb 0 sg13g2_buf_4
Xbrst rst_n rst_s vddb 0 sg13g2_buf_1
Xbreq req   req_s vddb 0 sg13g2_buf_1
Xbadr a0    0     vddb 0 sg13g2_buf_1

Xtop vdd 0 clk rst_n req a0 a0 a0 a0 a0 vref d0 d1 d2 d3 valid lovtwin
+ far_word={far_word} background={background}

* DOUT loads, a kit gate and 10 fF each
Xl0 n0 d0 vddb 0 sg13g2_inv_1
Xl1 n1 d1 vddb 0 sg13g2_inv_1
Xl2 n2 d2 vddb 0 sg13g2_inv_1
Xl3 n3 d3 vddb 0 sg13g2_inv_1
XCl0 d0 0 cparasitic c=10f
XCl1 d1 0 cparasitic c=10f
XCl2 d2 0 cparasitic c=10f
XCl3 d3 0 cparasitic c=10f
XCv  valid 0 cparasitic c=10f

.control
save v(vdd) v(d0) v(d1) v(d2) v(d3) v(valid)
tran 1n 1.1112u 0 5n uic

* E0 is the clock edge 1 ns after the release, data sampled 10 ns later
meas tran vsup find v(vdd) at=1.1u
let vh = vsup / 2
let words_ok = 1
meas tran vvalid find v(valid) at=1.111u
if vvalid < vh
  let words_ok = 0
end
let data = 5
let bit = 0
while bit < 4
  let expect = floor(data / 2^bit) - 2 * floor(data / 2^(bit + 1))
  meas tran dbit find v(d{$&bit}) at=1.111u
  let got = 0
  if dbit > vh
    let got = 1
  end
  if abs(got - expect) > 0.5
    let words_ok = 0
  end
  let bit = bit + 1
end
echo "words_ok = $&words_ok"

* Run time, for the run-cost table
rusage all
.endc
.end
