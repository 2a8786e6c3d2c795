* path bench: Lovtwin read path, eight words in two array patterns
* ---------------------------------------------------------------------------
* Reads 31, 0, 31, 14 at 50 MHz from the first edge that READY allows after
* reset, first with word 31 at 1111 over a background of 0000, then with
* both inverted. Each read returns the inverse of the one before, and the
* latches start at the inverse of the first, so every DOUT bit toggles. Each
* pattern runs to the E0 after its last read, so the last word-line fall and
* the reconnection of the unselected pairs lie inside the peak cell voltage.
* ---------------------------------------------------------------------------
.include ../spice/lovtwin.spice

.param far_word=15 background=0
.option reltol=1e-3 vntol=1e-4 abstol=1e-9 klu
* Newton tolerances on nodes and branches looser than the defaults. Looser
* time-step control (reltol=2e-3, trtol=14) saved up to a fifth of the
* iterations but stopped runs with too small a time step at ff_hot and in
* a mismatch sample at tt (note "Path bench too slow for the run-cost
* budget", items 11 and 12).

* Supplies, macro apart from the bench's own gates
Vdd   vdd  0 {vdd}
Vbch  vddb 0 {vdd}
Vref  vref_s 0 {vref}
Rref  vref_s vref 1k

* Clock, reset, request and address through kit buffers. The clock is a
* sine that the buffer squares up, which spares the solver four breakpoints
* a cycle. Its rising edges fall 0.5 ns after each even nanosecond. Reset is
* held through the operating point and released before the first edge, and
* REQ stays high, so the first read starts at the first edge that READY
* allows and the next ones follow at 50 MHz.
* E0 of the first read, 0.5 ns before its edge, as the control block repeats
.param first=18n
Vclk  clk_s  0 sin({vdd/2} {vdd/2} 500meg 0 0 -90)
Vrst  rst_s  0 pwl(0 0 0.01n 0 0.06n {vdd})
Vreq  req_s  0 pwl(0 0 1.5n 0 1.55n {vdd})
Va0   a0_s   0 pwl(0 {vdd} {first+10n} {vdd} {first+10.05n} 0 {first+30n} 0 {first+30.05n} {vdd} {first+50n} {vdd} {first+50.05n} 0)
Va1   a1_s   0 pwl(0 {vdd} {first+10n} {vdd} {first+10.05n} 0 {first+30n} 0 {first+30.05n} {vdd})
Va2   a2_s   0 pwl(0 {vdd} {first+10n} {vdd} {first+10.05n} 0 {first+30n} 0 {first+30.05n} {vdd})
Va3   a3_s   0 pwl(0 {vdd} {first+10n} {vdd} {first+10.05n} 0 {first+30n} 0 {first+30.05n} {vdd})
Va4   a4_s   0 pwl(0 {vdd} {first+10n} {vdd} {first+10.05n} 0 {first+30n} 0 {first+30.05n} {vdd} {first+50n} {vdd} {first+50.05n} 0)
Xbclk clk   clk_s vddb 0 sg13g2_buf_4
Xbrst rst_n rst_s vddb 0 sg13g2_buf_1
Xbreq req   req_s vddb 0 sg13g2_buf_1
Xba0  a0    a0_s  vddb 0 sg13g2_buf_1
Xba1  a1    a1_s  vddb 0 sg13g2_buf_1
Xba2  a2    a2_s  vddb 0 sg13g2_buf_1
Xba3  a3    a3_s  vddb 0 sg13g2_buf_1
Xba4  a4    a4_s  vddb 0 sg13g2_buf_1

Xtop vdd 0 clk rst_n req a0 a1 a2 a3 a4 vref d0 d1 d2 d3 valid ready lovtwin
+ far_word={far_word} background={background}

* Latch state
* The SR latch of every channel starts at the inverse of the first word
* read, so its access time is measured on every bit with no unmeasured
* priming read. OLE is held high through the operating point only, so each
* kit D latch takes its SR latch's state and holds it once OLE falls at 0 s.
.param q0={vdd*(1 - floor(far_word/1) + 2*floor(far_word/2))}
.param q1={vdd*(1 - floor(far_word/2) + 2*floor(far_word/4))}
.param q2={vdd*(1 - floor(far_word/4) + 2*floor(far_word/8))}
.param q3={vdd*(1 - floor(far_word/8) + 2*floor(far_word/16))}
.ic v(xtop.xch0.q)={q0}
.ic v(xtop.xch0.qb)={vdd-q0}
.ic v(xtop.xch1.q)={q1}
.ic v(xtop.xch1.qb)={vdd-q1}
.ic v(xtop.xch2.q)={q2}
.ic v(xtop.xch2.qb)={vdd-q2}
.ic v(xtop.xch3.q)={q3}
.ic v(xtop.xch3.qb)={vdd-q3}
.ic v(xtop.ole_d)={vdd}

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
* rows 0, 7 and 15 are the ones read; a cell on any other row carries no current
set rows = ( 0 7 15 )
save v(vdd) v(clk) v(d0) v(d1) v(d2) v(d3) v(valid) v(xtop.sae_d) i(vdd)
foreach r $rows
  let c = 0
  while c < 16
    save v(xtop.xarr.bl{$&c}_{$r}) v(xtop.xarr.xr{$r}c{$&c}.mid)
    let c = c + 1
  end
end

set words = ( 31 0 31 14 )
let words_ok = 0
let access_worst = 0
let vcell_low = 1
let vcell_high = 0
let vpeak = 0
let idd_worst = 0
let run = 0
let first = 18n
let tstop = first + 81n

while run < 2
  if run = 1
    alterparam far_word = 0
    alterparam background = 15
    reset
  end
  tran 0.07n $&tstop

  meas tran vsup find v(vdd) at=1n
  let vh = vsup / 2

* Continuous reads from E0 of the first read to E0 of the last
  let idd_from = first
  let idd_to = first + 60n
  meas tran idd_avg avg i(vdd) from=$&idd_from to=$&idd_to
  let idd = -idd_avg * 1e6
  if idd > idd_worst
    let idd_worst = idd
  end

  let far = 15 - 15 * run
  let back = 15 * run
  let k = 0
  foreach w $words
    let word = $w
    let e0 = first + 20n * k
    let wordbit0 = word - 2 * floor(word / 2)
    let row = floor(word / 2)
    if word = 31
      let data = far
    else
      let data = back
    end

* Data and VALID, sampled 10 ns after E0
    let right = 1
    let sample = e0 + 10n
    let clk_from = e0 - 0.5n
    meas tran vvalid find v(valid) at=$&sample
    if vvalid < vh
      let right = 0
    end

    let sae_at = -1
    meas tran sae_at when v(xtop.sae_d)=$&vh rise=1 td=$&e0
    let clk_at = -1
    meas tran clk_at when v(clk)=$&vh rise=1 td=$&clk_from

    let bit = 0
    while bit < 4
      let expect = floor(data / 2^bit) - 2 * floor(data / 2^(bit + 1))
      meas tran dbit find v(d{$&bit}) at=$&sample
      let got = 0
      if dbit > vh
        let got = 1
      end
      if abs(got - expect) > 0.5
        let right = 0
      end

* Access time, clock pin to this bit's edge
      let dout_at = -1
      meas tran dout_at when v(d{$&bit})=$&vh cross=1 td=$&e0
      if dout_at < 0 | clk_at < 0
        let right = 0
      else
        let access = (dout_at - clk_at) * 1e9
        if access > access_worst
          let access_worst = access
        end
      end

* Voltage across the low-resistance cell of the pair, at SAE rising
      let col = 4 * bit + 2 * wordbit0 + 1 - expect
      if sae_at > 0
        let across = v(xtop.xarr.bl{$&col}_{$&row}) - v(xtop.xarr.xr{$&row}c{$&col}.mid)
        meas tran vcell find across at=$&sae_at
        if vcell < vcell_low
          let vcell_low = vcell
        end
        if vcell > vcell_high
          let vcell_high = vcell
        end
      end
      let bit = bit + 1
    end

    let words_ok = words_ok + right
    let k = k + 1
  end

* Peak voltage across any cell of the rows read, either polarity
  foreach r $rows
    let c = 0
    while c < 16
      let across = vecmax(abs(v(xtop.xarr.bl{$&c}_{$r}) - v(xtop.xarr.xr{$r}c{$&c}.mid)))
      if across > vpeak
        let vpeak = across
        echo "peak so far: row $r column $&c pattern $&run $&across V"
      end
      let c = c + 1
    end
  end
  let run = run + 1
end

echo "words_ok = $&words_ok"
echo "access_ns = $&access_worst"
echo "vcell_v = $&vcell_low"
echo "vcell_v = $&vcell_high"
echo "idd_ua = $&idd_worst"
echo "vpeak_v = $&vpeak"

* Run time, for the run-cost table
rusage all
.endc
.end
