* boot bench: first read after the supply ramp, reset released at its limit
* ---------------------------------------------------------------------------
* VDD and VREF ramp from zero in 0.1 us. RST_N is released 1 us after the
* ramp ends, the least the datasheet allows, and REQ rises with it, so word 0
* is read at the first edge that READY allows, with no priming read. The
* clock starts 1 ns before the release, so the long settling runs with no
* clock activity to simulate. The run ends once the word is sampled.
* ---------------------------------------------------------------------------
.include ../spice/lovtwin.spice

.param release=1.1u
.param far_word=15 background=5
.option reltol=5e-4 klu

* Supplies and reference, ramped together
* The ramp is drawn in 2 ns segments, so the solver restarts its step at each
* corner point. With one straight segment and a 5 ns step limit, runs at tt
* and fs_cold stopped at about 0.45 V with 'timestep too small'.
Vramp ramp   0 pwl(
+ 0n 0 2n 0.02 4n 0.04 6n 0.06 8n 0.08 10n 0.1 12n 0.12 14n 0.14 16n 0.16
+ 18n 0.18 20n 0.2 22n 0.22 24n 0.24 26n 0.26 28n 0.28 30n 0.3 32n 0.32
+ 34n 0.34 36n 0.36 38n 0.38 40n 0.4 42n 0.42 44n 0.44 46n 0.46 48n 0.48
+ 50n 0.5 52n 0.52 54n 0.54 56n 0.56 58n 0.58 60n 0.6 62n 0.62 64n 0.64
+ 66n 0.66 68n 0.68 70n 0.7 72n 0.72 74n 0.74 76n 0.76 78n 0.78 80n 0.8
+ 82n 0.82 84n 0.84 86n 0.86 88n 0.88 90n 0.9 92n 0.92 94n 0.94 96n 0.96
+ 98n 0.98 100n 1)
Bdd   vdd    0 V = v(ramp) * vdd
Bbch  vddb   0 V = v(ramp) * vdd
Bref  vref_s 0 V = v(ramp) * vref
Rref  vref_s vref 1k

* Clock, reset, request and address through kit buffers
Vclk  clk_s  0 pulse(0 {vdd} {release - 1n} 50p 50p 0.95n 2n)
Vrst  rst_s  0 pwl(0 0 {release} 0 {release + 50p} {vdd})
Vreq  req_s  0 pwl(0 0 {release} 0 {release + 50p} {vdd})
Xbclk clk   clk_s vddb 0 sg13g2_buf_4
Xbrst rst_n rst_s vddb 0 sg13g2_buf_1
Xbreq req   req_s vddb 0 sg13g2_buf_1
Xbadr a0    0     vddb 0 sg13g2_buf_1

Xtop vdd 0 clk rst_n req a0 a0 a0 a0 a0 vref d0 d1 d2 d3 valid ready lovtwin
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
XCr  ready 0 cparasitic c=10f

.control
save v(vdd) v(d0) v(d1) v(d2) v(d3) v(valid)
let r = 0
while r < 16
  let c = 0
  while c < 16
    save v(xtop.xarr.bl{$&c}_{$&r}) v(xtop.xarr.xr{$&r}c{$&c}.mid)
    let c = c + 1
  end
  let r = r + 1
end

* E0 is the edge after two through the reset synchroniser and seven from
* the sequence's state after E2, 19 ns after the release; data is sampled
* 8 ns after it, once VALID has risen at E2 falling at every corner
tran 1n 1.1275u 0 5n uic

meas tran vsup find v(vdd) at=1.1u
let vh = vsup / 2
let words_ok = 1
meas tran vvalid find v(valid) at=1.127u
if vvalid < vh
  let words_ok = 0
end
let data = 5
let bit = 0
while bit < 4
  let expect = floor(data / 2^bit) - 2 * floor(data / 2^(bit + 1))
  meas tran dbit find v(d{$&bit}) at=1.127u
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

* Peak voltage across any cell of the array, ramp included
let vpeak = 0
let r = 0
while r < 16
  let c = 0
  while c < 16
    let across = vecmax(abs(v(xtop.xarr.bl{$&c}_{$&r}) - v(xtop.xarr.xr{$&r}c{$&c}.mid)))
    if across > vpeak
      let vpeak = across
      echo "peak so far: row $&r column $&c $&across V"
    end
    let c = c + 1
  end
  let r = r + 1
end
echo "vpeak_v = $&vpeak"

* Run time, for the run-cost table
rusage all
.endc
.end
