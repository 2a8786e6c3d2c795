* loop bench: clamp loop gain and phase on a full bit line, read, idle and parked
* ---------------------------------------------------------------------------
* loop.sp   clamp margin, headroom, error and settling
* ---------------------------------------------------------------------------
.include ../spice/bitcell.spice
.include ../spice/array.spice
.include ../build/netlist/row_decoder.spice
.include ../build/netlist/col_mux.spice
.include ../spice/preamp.spice
.include ../spice/clamp.spice
.include ../spice/bias.spice
.include ../spice/wires.spice

.param cell_state=1
.param vdd=1.2 vref=0.2

* Bit lines outside channel 3 float, and with every word line off their
* leakage at -40 C is too small for a DC solution. A 1 TOhm shunt on every
* node fixes that and takes 0.2 pA from a bit line.
.option rshunt=1e12 klu
* Newton tolerance of the offset and decoder benches: at tt the phase
* margins come out the same to 1e-4 deg and settle_ns within 0.2%, in two
* thirds of the time of the configuration's 1e-4
.option reltol=5e-4

* ----- Supply and reference ------------------------------------------------
Vdd   VDD   0     {vdd}
Vref  VREFS 0     {vref}
Rref  VREFS VREF  1k

* ----- Controls ------------------------------------------------------------
* WLEN rises at 2 ns for the settling run, the AC runs take the DC values.
* RA selects row 15, the farthest from the multiplexer.
Vwlen WLENS 0     dc {vdd} pwl(0 0 2n 0 2.05n {vdd})
Rwlen WLENS WLEN  1k
Vra   RAS   0     {vdd}
Rra   RAS   RA    1k
Vsel0 SEL0S 0     dc 0
Rsel0 SEL0S SEL0  200
Vsel1 SEL1S 0     dc {vdd}
Rsel1 SEL1S SEL1  200
Veq   EQS   0     dc {vdd}
Req   EQS   EQ_N  200

* ----- Decoder and array ---------------------------------------------------
* Word 31 bit 3 sits on BL14 (T) and BL15 (C). The selected T cell takes
* cell_state and every other cell on BL14 is low resistance, which loads
* the line most.
Xdec  VDD 0 RA RA RA RA WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+     WL11 WL12 WL13 WL14 WL15 row_decoder
Xarr  BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+     WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+     0 array far_word={15*cell_state} background=15

* ----- Multiplexer of channel 3 --------------------------------------------
Xmux  VDD 0 BL12 BL13 BL14 BL15 SEL0 SEL1 XT ST XC SC col_mux

* ----- Wires of the farthest channel --------------------------------------
* Channel 3 of the floorplan, X and S apart. ST and SC stay the sense lines
* at the multiplexer, which the bench reads as the bit line.
Xwxt  XT    XTW   0     wire_xt3
Xwst  ST    STC   0     wire_st3
Xwxc  XC    XCC   0     wire_xc3
Xwsc  SC    SCC   0     wire_sc3

* ----- Loop break ----------------------------------------------------------
* The cascode gate is inside the clamp cell, so the probe sits in the wire
* from the T clamp's cascode source to the multiplexer, at the clamp. The
* loop is single, so its return ratio there equals the one at the gate
* (Tian's method).
Vinj  XTW   XCL   dc 0 ac 0
Iinj  0     XTW   dc 0 ac 0

* ----- Clamps, bias and preamplifier ---------------------------------------
Xbias VDD 0 VREF VBP VBN bias
XclT  VDD 0 VREF VBP VBN XCL STC INT clamp
XclC  VDD 0 VREF VBP VBN XCC SCC INC clamp
Xpre  VDD 0 INT INC EQ_N OUTP OUTN preamp

.control
save v(VDD) v(VREF) v(XCL) v(XTW) v(ST) v(SC) v(WL15) i(Vinj)
save v(XclT.G) v(XclC.G) v(XclT.TAIL) v(XclC.TAIL) @n.xbias.xmn1.nsg13_lv_nmos[ids]

* ----- Read state, operating point -----------------------------------------
op
let err_t = abs(v(VREF) - v(ST))
let err_c = abs(v(VREF) - v(SC))
let vbl_err_mv = 1000 * err_t
if err_c > err_t
  let vbl_err_mv = 1000 * err_c
end
let ibias_ua = 1e6 * @n.xbias.xmn1.nsg13_lv_nmos[ids]
let vddv = v(VDD)
set vdd_now = $&vddv
let vhalf = vddv / 2
set vhalf = $&vhalf
echo "vbl_err_mv = $&vbl_err_mv"
echo "ibias_ua = $&ibias_ua"

* Read: word line up, selected pair on its clamps. Idle: word lines off,
* both pairs on. Parked: word lines off and both selects low, so the park
* gates join each clamp's S to its X and the hold switches keep every bit
* line at VSS.
foreach state read idle parked
  strcmp other $state idle
  if $other = 0
    alter Vwlen dc=0
    alter Vsel0 dc=$vdd_now
    alter Veq dc=0
  end
  strcmp other $state parked
  if $other = 0
    alter Vsel0 dc=0
    alter Vsel1 dc=0
  end

* ----- Voltage, then current injection -------------------------------------
  alter Vinj acmag=1
  alter Iinj acmag=0
  ac dec 40 1e5 1e11
  set vplot = $curplot
  let tv = -v(XCL)/v(XTW)
  alter Vinj acmag=0
  alter Iinj acmag=1
  ac dec 40 1e5 1e11
  let ic = i(Vinj)
  let ti = ic/(1 - ic)
  let tl = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tmag = abs(tl)
  let tph = 180/pi*cph(tl)

* ----- Phase margin at the last unity crossing -----------------------------
* A state with no unity crossing, or whose low-frequency phase is not near
* zero and so is no negative feedback, prints a margin of 0 to fail the row.
  let fc = -1
  meas ac fc when tmag=1 fall=last
  let pm_deg = 0
  if fc > 0 & abs(tph[0]) < 30
    meas ac phc find tph at=fc
    let pm_deg = 180 + phc
    let fc_mhz = fc/1e6
    let loop_db = 20*log10(tmag[0])
    echo "fc_mhz = $&fc_mhz"
    echo "loop_db = $&loop_db"
  else
    echo "no margin in the $state state: no unity crossing or positive feedback"
  end
  echo "pm_deg = $&pm_deg"
  echo "pm_{$state}_deg = $&pm_deg"

  strcmp other $state read
  if $other = 0

* ----- Settling after the word-line edge -----------------------------------
* vbl_sae_mv is the bit line's distance from its final value 1.5 ns after
* the word line, about where SAE rises at ss_cold.
    tran 0.05n 22n
    meas tran twl when v(WL15)=$vhalf rise=1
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
    meas tran smin min v(ST) from=2n to=20n
    let sag_mv = 1000*(sfinal - smin)
    let tsae = twl + 1.5n
    meas tran ssae find v(ST) at=$&tsae
    let vbl_sae_mv = 1000*(sfinal - ssae)
    echo "settle_ns = $&settle_ns"
    echo "sag_mv = $&sag_mv"
    echo "vbl_sae_mv = $&vbl_sae_mv"

* ----- Headroom during the word-line step ----------------------------------
* Both clamps, from labelled nets, since extraction renumbers the devices.
* The OTA's PMOS output device needs about 0.15 V between G and VDD.
    let room_t = v(VDD) - v(XclT.G)
    let room_c = v(VDD) - v(XclC.G)
    let tail_t = v(VDD) - v(XclT.TAIL)
    let tail_c = v(VDD) - v(XclC.TAIL)
    meas tran room_t_min min room_t from=2n to=22n
    meas tran room_c_min min room_c from=2n to=22n
    meas tran tail_t_min min tail_t from=2n to=22n
    meas tran tail_c_min min tail_c from=2n to=22n
    let ota_headroom_v = room_t_min
    if room_c_min < room_t_min
      let ota_headroom_v = room_c_min
    end
    let tail_vds_v = tail_t_min
    if tail_c_min < tail_t_min
      let tail_vds_v = tail_c_min
    end
    echo "ota_headroom_v = $&ota_headroom_v"
    echo "tail_vds_v = $&tail_vds_v"
  end
end

* Run time, for the run-cost table
rusage all
.endc
.end
