* startup bench: bias start-up from a supply ramp, against its intended point
* ---------------------------------------------------------------------------
* startup.sp   bias with eight clamps, supply ramp from zero
* ---------------------------------------------------------------------------
.include ../spice/bitcell.spice
.include ../spice/clamp.spice
.include ../spice/bias.spice

.param ramp_us=0.1
.param vdd=1.2 vref=0.2

* ----- Supply ramp and reference -------------------------------------------
* The DC values serve the intended operating point, the ramps the transient.
Vdd   VDD   0     dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
Vref  VREFS 0     {vref}
Rref  VREFS VREF  1k
Vrmp  RAMP  0     {ramp_us}

* ----- Bias and its load ---------------------------------------------------
* Four channels of two clamps, each on one selected cell, T low resistance
* and C high.
Xbias VDD 0 VREF VBP VBN bias
Xcl0  VDD 0 VREF VBP VBN BL0 BL0 VDD clamp
Xcl1  VDD 0 VREF VBP VBN BL1 BL1 VDD clamp
Xcl2  VDD 0 VREF VBP VBN BL2 BL2 VDD clamp
Xcl3  VDD 0 VREF VBP VBN BL3 BL3 VDD clamp
Xcl4  VDD 0 VREF VBP VBN BL4 BL4 VDD clamp
Xcl5  VDD 0 VREF VBP VBN BL5 BL5 VDD clamp
Xcl6  VDD 0 VREF VBP VBN BL6 BL6 VDD clamp
Xcl7  VDD 0 VREF VBP VBN BL7 BL7 VDD clamp
Xc0   BL0 VDD 0 0 bitcell state=1
Xc1   BL1 VDD 0 0 bitcell state=0
Xc2   BL2 VDD 0 0 bitcell state=1
Xc3   BL3 VDD 0 0 bitcell state=0
Xc4   BL4 VDD 0 0 bitcell state=1
Xc5   BL5 VDD 0 0 bitcell state=0
Xc6   BL6 VDD 0 0 bitcell state=1
Xc7   BL7 VDD 0 0 bitcell state=0

* ----- Started state -------------------------------------------------------
* Only the operating point uses these, the transient starts from zero.
.nodeset v(VBP)={vdd-0.5} v(VBN)=0.37 v(Xbias.VC)=0.2 v(Xbias.SX)=0

.control
save v(VDD) v(RAMP) @n.xbias.xmn1.nsg13_lv_nmos[ids] @n.xbias.xms.nsg13_lv_nmos[ids]

* ----- Intended operating point --------------------------------------------
op
let ibias_op = @n.xbias.xmn1.nsg13_lv_nmos[ids]
set ibias_ref = $&ibias_op
let ramp_end = v(RAMP) * 1u
set ramp_end = $&ramp_end
let tstop = ramp_end + 2u
set tstop = $&tstop
let ibias_op_ua = 1e6 * ibias_op
echo "ibias_op_ua = $&ibias_op_ua"

* ----- Start-up from zero --------------------------------------------------
let tmax = tstop / 500
set tmax = $&tmax
tran 2n $tstop 0 $tmax uic
let ibias = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let istart = @n.xbias.xms.nsg13_lv_nmos[ids]
let off = abs(ibias / $ibias_ref - 1)
let last = length(off) - 1
let k = last
while k > 0
  if off[k] > 0.05
    break
  end
  let k = k - 1
end
let ibias_ua = 1e6 * ibias[last]
let istartup_pct = 100 * istart[last] / ibias[last]
echo "ibias_ua = $&ibias_ua"
echo "istartup_pct = $&istartup_pct"

* A bias that ends away from its intended point, or that the start-up
* device still drives, gives no settling time.
if k < last & istartup_pct < 1
  let settle_us = 1e6 * (time[k] - $ramp_end)
  if settle_us < 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
else
  echo "bias not at its intended point, or start-up still on"
end

* Run time, for the run-cost table
rusage all
.endc
.end
