* loop bench: clamp loop gain and phase, full bit line, selected and idle
* ---------------------------------------------------------------------------
* loop.sp   clamp loop margin, headroom, settling and error
* ---------------------------------------------------------------------------
.include ../spice/bitcell.spice
.include ../spice/array.spice
.include ../build/netlist/col_mux.spice
.include ../spice/preamp.spice
.include ../spice/clamp.spice
.include ../spice/bias.spice

.param cell_state=1
.param vdd=1.2 vref=0.2

* ----- Supplies and reference ----------------------------------------------
Vdd   VDD   0     {vdd}
Vref  VREFS 0     {vref}
Rref  VREFS VREF  1k

* ----- Controls ------------------------------------------------------------
* Word line 15 rises at 2 ns for the settling run, row 15 being the farthest
* from the multiplexer. The AC runs take the DC values.
Vwl   WLS   0     dc {vdd} pwl(0 0 2n 0 2.05n {vdd})
Rwl   WLS   WL15  200
Vsel0 SEL0S 0     dc 0
Rsel0 SEL0S SEL0  200
Vsel1 SEL1S 0     dc {vdd}
Rsel1 SEL1S SEL1  200
Veq   EQS   0     dc {vdd}
Req   EQS   EQ_N  200

* ----- Array, channel 3, word 31 -------------------------------------------
* The selected T cell takes cell_state, and every other cell on its bit line
* is low resistance, which loads the line most.
Xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+    0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WL15 0 array far_word={15*cell_state} background=15
Xmux VDD 0 BL12 BL13 BL14 BL15 SEL0 SEL1 XT ST XC SC col_mux

* ----- Clamps, bias and preamplifier ---------------------------------------
Xbias VDD 0 VREF VBP VBN bias
XclT  VDD 0 VREF VBP VBN XCL ST INT clamp
XclC  VDD 0 VREF VBP VBN XC  SC INC clamp
Xpre  VDD 0 INT INC EQ_N OUTP OUTN preamp

* ----- Loop break at the T clamp's cascode source --------------------------
* The cascode gate is inside the clamp cell, so the series probe sits in the
* wire from the cascode source to the multiplexer. The loop is single, so
* the return ratio there equals the one at the gate.
Vinj  XT    XCL   dc 0 ac 0
Iinj  0     XT    dc 0 ac 0

.control
save v(VDD) v(VREF) v(XCL) v(XT) v(ST) v(SC) v(WL15) i(Vinj) v(XclT.G) v(XclC.G)
save @n.xclt.xm8.nsg13_lv_pmos[vdss] @n.xclc.xm8.nsg13_lv_pmos[vdss]
save @n.xbias.xmn1.nsg13_lv_nmos[ids]

* ----- Read state: headroom, error and bias --------------------------------
op
let ceil_t = v(VDD) - @n.xclt.xm8.nsg13_lv_pmos[vdss]
let ceil_c = v(VDD) - @n.xclc.xm8.nsg13_lv_pmos[vdss]
let room_t = ceil_t - v(XclT.G)
let room_c = ceil_c - v(XclC.G)
let ota_headroom_v = room_t
if room_c < room_t
  let ota_headroom_v = room_c
end
let err_t = abs(v(VREF) - v(ST))
let err_c = abs(v(VREF) - v(SC))
let vbl_err_mv = 1000 * err_t
if err_c > err_t
  let vbl_err_mv = 1000 * err_c
end
let ibias_ua = 1e6 * @n.xbias.xmn1.nsg13_lv_nmos[ids]
let vddv = v(VDD)
set vdd_now = $&vddv
echo "ota_headroom_v = $&ota_headroom_v"
echo "vbl_err_mv = $&vbl_err_mv"
echo "ibias_ua = $&ibias_ua"

* ----- Tian probe, voltage then current injection --------------------------
set idle = 0
repeat 2
  alter Vinj acmag=1
  alter Iinj acmag=0
  ac dec 40 1e5 1e11
  set vplot = $curplot
  let tv = -v(XCL)/v(XT)
  alter Vinj acmag=0
  alter Iinj acmag=1
  ac dec 40 1e5 1e11
  let ic = i(Vinj)
  let ti = ic/(1 - ic)
  let tl = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tmag = abs(tl)
  let tph = 180/pi*cph(tl)
  let fc = -1
  meas ac fc when tmag=1 fall=last
  if fc > 0
    meas ac phc find tph at=fc
    let pm_deg = 180 + phc
    let loop_db = 20*log10(tmag[0])
    echo "pm_deg = $&pm_deg"
    let fc_mhz = fc/1e6
    echo "fc_mhz = $&fc_mhz"
    echo "loop_db = $&loop_db"
  else
    echo "no loop crossover"
  end
  if $idle = 0

* ----- Settling after the word-line edge -----------------------------------
    tran 5p 22n
    meas tran twl when v(WL15)=0.6 rise=1
    meas tran sfinal avg v(ST) from=20n to=22n
    let serr = abs(v(ST) - sfinal)
    let k = length(serr) - 1
    while k > 0
      if serr[k] > 5m
        break
      end
      let k = k - 1
    end
    let tset = time[k] - twl
    let settle_ns = 0
    if tset > 0
      let settle_ns = 1e9 * tset
    end
    meas tran sag min v(ST) from=2n to=20n
    let sag_mv = 1000*(sfinal - sag)
    echo "settle_ns = $&settle_ns"
    echo "sag_mv = $&sag_mv"
    meas tran s15 find v(ST) at=3.55n
    let late_mv = 1000*(sfinal - s15)
    echo "late_mv = $&late_mv"

* ----- Idle precharge: word lines off, both pairs on -----------------------
    alter Vwl dc=0
    alter Vsel0 dc=$vdd_now
    alter Veq dc=0
    set idle = 1
  end
end
.endc
.end
