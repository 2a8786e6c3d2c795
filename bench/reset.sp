* reset bench: reset at E1 of a read, then a read at the first edge READY allows
* ---------------------------------------------------------------------------
* reset.sp   read disturb and data across a reset during a read
* ---------------------------------------------------------------------------
* Word 0 (row 0, even) is read from the first edge that READY allows after
* power-up, RST_N falls 0.5 ns after its E1 and rises again 2 ns later. REQ stays
* high with the address of word 31 (row 15, odd), so the next read starts at
* the first edge that READY allows after the release. The run ends once
* that read's data is sampled, 10 ns after its E0; the rest of a read is the
* path bench's.
* ---------------------------------------------------------------------------
.include ../spice/lovtwin.spice

.param far_word=10 background=5
.option reltol=1e-3 vntol=1e-4 abstol=1e-9 klu trtol=14

* ----- Supplies and reference ----------------------------------------------
Vdd   vdd    0 {vdd}
Vbch  vddb   0 {vdd}
Vref  vref_s 0 {vref}
Rref  vref_s vref 1k

* ----- Clock, reset, request and address -----------------------------------
* Rising clock edges 0.5 ns after each even nanosecond, as in the path bench.
* Power-on reset is released before the first edge, and the reset during
* the read moves 0.5 ns after an edge, inside the controller's input timing.
* first is E0 of the first read, as the control block repeats.
.param first=18.5n
.param reset_at={first + 2.5n}
.param release={reset_at + 2n}
Vclk  clk_s  0 sin({vdd/2} {vdd/2} 500meg 0 0 -90)
Vrst  rst_s  0 pwl(0 0 0.01n 0 0.06n {vdd} {reset_at} {vdd} {reset_at + 50p} 0
+                 {release} 0 {release + 50p} {vdd})
Vreq  req_s  0 pwl(0 0 1.5n 0 1.55n {vdd})
Vadr  adr_s  0 pwl(0 0 {first + 1n} 0 {first + 1.05n} {vdd})
Xbclk clk   clk_s vddb 0 sg13g2_buf_4
Xbrst rst_n rst_s vddb 0 sg13g2_buf_1
Xbreq req   req_s vddb 0 sg13g2_buf_1
Xbadr adr   adr_s vddb 0 sg13g2_buf_2

Xtop vdd 0 clk rst_n req adr adr adr adr adr vref d0 d1 d2 d3 valid ready lovtwin
+ far_word={far_word} background={background}

* ----- Latch state ---------------------------------------------------------
* Every latch starts at the inverse of word 31 (1010), the data of word 0,
* so the second read must turn every DOUT bit over to pass. OLE is held
* high through the operating point only, so each kit D latch takes its SR
* latch's state and holds it once OLE falls at 0 s.
.ic v(xtop.xch0.q)={vdd}
.ic v(xtop.xch0.qb)=0
.ic v(xtop.xch1.q)=0
.ic v(xtop.xch1.qb)={vdd}
.ic v(xtop.xch2.q)={vdd}
.ic v(xtop.xch2.qb)=0
.ic v(xtop.xch3.q)=0
.ic v(xtop.xch3.qb)={vdd}
.ic v(xtop.ole_d)={vdd}

* ----- Output loads --------------------------------------------------------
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
set rows = ( 0 15 )
save v(vdd) v(d0) v(d1) v(d2) v(d3) v(valid) v(ready)
foreach r $rows
  let c = 0
  while c < 16
    save v(xtop.xarr.bl{$&c}_{$r}) v(xtop.xarr.xr{$r}c{$&c}.mid)
    let c = c + 1
  end
end

* E0 of the second read: two edges through the reset synchroniser, then
* seven from the sequence's state after E2 to its E10
let first = 18.5n
let release = first + 4.5n
let second = release + 19.5n
let tstop = second + 10.5n
tran 0.07n $&tstop

meas tran vsup find v(vdd) at=1n
let vh = vsup / 2

* ----- Second read ---------------------------------------------------------
* READY low until just before E0 of the second read, and high at it
let words_ok = 1
let before = second - 2.2n
let at_edge = second - 0.2n
meas tran ready_before find v(ready) at=$&before
meas tran ready_at find v(ready) at=$&at_edge
if ready_before > vh | ready_at < vh
  let words_ok = 0
  echo "READY not as expected: $&ready_before V 2 ns before, $&ready_at V at the edge"
end

let sample = second + 10n
meas tran vvalid find v(valid) at=$&sample
if vvalid < vh
  let words_ok = 0
end
let data = 10
let bit = 0
while bit < 4
  let expect = floor(data / 2^bit) - 2 * floor(data / 2^(bit + 1))
  meas tran dbit find v(d{$&bit}) at=$&sample
  let got = 0
  if dbit > vh
    let got = 1
  end
  if abs(got - expect) > 0.5
    let words_ok = 0
  end
  let bit = bit + 1
end

* ----- Peak voltage across any cell of both rows ---------------------------
let vpeak = 0
foreach r $rows
  let c = 0
  while c < 16
    let across = vecmax(abs(v(xtop.xarr.bl{$&c}_{$r}) - v(xtop.xarr.xr{$r}c{$&c}.mid)))
    if across > vpeak
      let vpeak = across
      echo "peak so far: row $r column $&c $&across V"
    end
    let c = c + 1
  end
end

echo "words_ok = $&words_ok"
echo "vpeak_v = $&vpeak"

* Run time, for the run-cost table
rusage all
.endc
.end
