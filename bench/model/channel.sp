* model channel deck: clamp, preamplifier gain and offset, access device
* ---------------------------------------------------------------------------
* channel.sp   sense channel figures for the read-path model
* ---------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.model cell_20k rram r_low=20k r_high=1meg
.option klu reltol=5e-4

* ----- supplies, reference and bias ----------------------------------------
Vdd     VDD     0       {vdd}
Vddb    VDDB    0       {vdd}
Vddd    VDDD    0       {vdd}
Vref    VREFS   0       {vref}
XRref   VREFS   VREF    0       rppd w=0.5u l=1.9u
Xbias   VDDB    0       VREF    VBP     VBN     bias

* ----- word lines ----------------------------------------------------------
* WLA serves the 20 kOhm pair of the gain and offset runs, WLB and WLC the
* array cells of a read of 1 at E0 = 1 ns and of 0 at E0 = 11 ns. WLB stays
* up long enough for the clamp to settle. Only enabled lines rise.
Vena    ENA     0       dc 1
Venb    ENB     0       dc 0
Vshapea SHAPEA  0       PWL(0 0 1n 0 1.05n 1 4.95n 1 5n 0)
Vshapeb SHAPEB  0       PWL(0 0 1n 0 1.05n 1 9.95n 1 10n 0)
Vshapec SHAPEC  0       PWL(0 0 11n 0 11.05n 1 14.95n 1 15n 0)
Bwla    WLA_IN  0       V = {vdd} * v(SHAPEA) * v(ENA)
Bwlb    WLB_IN  0       V = {vdd} * v(SHAPEB) * v(ENB)
Bwlc    WLC_IN  0       V = {vdd} * v(SHAPEC) * v(ENB)
Xwla    WLA     WLA_IN  VDDD    0       sg13g2_buf_4
Xwlb    WLB     WLB_IN  VDDD    0       sg13g2_buf_4
Xwlc    WLC     WLC_IN  VDDD    0       sg13g2_buf_4
XCwla   WLA     0       cparasitic c=20f
XCwlb   WLB     0       cparasitic c=20f
XCwlc   WLC     0       cparasitic c=20f

* ----- cells ---------------------------------------------------------------
* 20 kOhm pair, 10 uA a line at VREF, as in the offset row
Ncellt  BLT     MIDT    cell_20k state=1
Ncellc  BLC     MIDC    cell_20k state=1
XMacct  MIDT    WLA     0       0       sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=1.5p as=0.51p pd=5u ps=3.68u
XMaccc  MIDC    WLA     0       0       sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=1.5p as=0.51p pd=5u ps=3.68u

* Array cells, a stored 1 on WLB and a stored 0 on WLC
Xcellt  BLT     WLB     SLT     0       bitcell state=1
Xcellc  BLC     WLB     0       0       bitcell state=0
Vslt    SLT     0       0
Xzerot  BLT     WLC     0       0       bitcell state=0
Xzeroc  BLC     WLC     0       0       bitcell state=1

* A low-resistance cell with its word line off on each line, for the
* access device's off resistance
Xofft   BLT     0       SLO     0       bitcell state=1
Xoffc   BLC     0       0       0       bitcell state=1
Vslo    SLO     0       0

XCblt   BLT     0       cparasitic c=30f
XCblc   BLC     0       cparasitic c=30f

* ----- differential current ------------------------------------------------
* Drawn from the bit lines and steady from the operating point, so the
* clamps have settled it before the read and the gain is the preamplifier's.
Vstep   STEP    0       dc 0
Bstept  BLT     0       I = v(STEP) / 2
Bstepc  BLC     0       I = -v(STEP) / 2

* ----- multiplexer, pair 0 selected ----------------------------------------
Vsel0   SEL0    0       {vdd}
Vsel1   SEL1    0       0
Xmux    VDD     0       BLT     BLC     BLU0    BLU1    SEL0    SEL1    XT      ST      XC      SC      col_mux
XCblu0  BLU0    0       cparasitic c=30f
XCblu1  BLU1    0       cparasitic c=30f

* ----- read sequence, E0 at 1 ns and 11 ns ---------------------------------
Veq     EQ_IN   0       PWL(0 0 1.95n 0 2n {vdd} 4.95n {vdd} 5n 0 11.95n 0 12n {vdd} 14.95n {vdd} 15n 0)
Vsae    SAE_IN  0       PWL(0 0 2.95n 0 3n {vdd} 4.95n {vdd} 5n 0 12.95n 0 13n {vdd} 14.95n {vdd} 15n 0)
Vole    OLE_IN  0       PWL(0 0 2.95n 0 3n {vdd} 4.95n {vdd} 5n 0 12.95n 0 13n {vdd} 14.95n {vdd} 15n 0)
Xeq     EQ_N    EQ_IN   VDDD    0       sg13g2_buf_4
Xsae    SAE     SAE_IN  VDDD    0       sg13g2_buf_8
Xole    OLE     OLE_IN  VDDD    0       sg13g2_buf_2

* ----- channel under test and the path's DOUT load -------------------------
Xch     VDD     0       VREF    VBP     VBN     XT      ST      XC      SC      EQ_N    SAE     OLE     DOUT    sense_channel
XCdout  DOUT    0       cparasitic c=10f
Xnext   DNEXT   DOUT    VDDD    0       sg13g2_inv_1

* Latches start from a read of 0, so the first array read makes a rising edge
.ic v(xch.q)=0 v(xch.qb)={vdd} v(xch.qh)=0

.control
save v(VDD) v(SAE) v(DOUT) v(WLB) v(BLT) v(BLC) v(xch.int) v(xch.q) v(xch.outp) v(xch.outn)
save v(xcellt.mid) v(xofft.mid) i(Vslt) i(Vslo)

* ----- preamplifier gain ---------------------------------------------------
* Latch inputs at SAE for a difference of +1 uA and -1 uA. The bisection
* spans 1 uA either side of the preamplifier's own offset.
let step = 1u
let span = 1u

* Every vector that outlives a run is made here, in the constant plot, since
* each tran opens a plot of its own
let volts = vector(2)
let common = vector(2)
let run = 0
let current = 0
let half = 0
let sae_at = 0
let low = 0
let high = 0
let middle = 0
let bisection = 0
let preamp_gain_ohm = 0
let preamp_only_a = 0
let latch_common_v = 0
let channel_offset_a = 0
let offset_edge_a = 0
while run < 2
  let current = step * (1 - 2 * run)
  alter Vstep dc = $&current
  tran 20p 5n
  let half = v(VDD)[0] / 2
  let sae_at = -1
  meas tran sae_at when v(SAE)=$&half rise=1
  meas tran outp_at find v(xch.outp) at=$&sae_at
  meas tran outn_at find v(xch.outn) at=$&sae_at
  let volts[run] = outp_at - outn_at
  let common[run] = (outp_at + outn_at) / 2
  let run = run + 1
end
let preamp_gain_ohm = (volts[0] - volts[1]) / (2 * step)
let preamp_only_a = -(volts[0] + volts[1]) / 2 / preamp_gain_ohm
let latch_common_v = (common[0] + common[1]) / 2
echo "preamp_gain_ohm = $&preamp_gain_ohm"
echo "latch_common_v = $&latch_common_v"

* ----- channel offset ------------------------------------------------------
* Bisection on the difference about the preamplifier's own offset. DOUT
* high is a read of 1, so the flip point lies below.
let low = preamp_only_a - span
let high = preamp_only_a + span
let bisection = 0
while bisection < 6
  let middle = (low + high) / 2
  alter Vstep dc = $&middle
  tran 20p 5n
  meas tran dout_end find v(DOUT) at=4.9n
  if dout_end > half
    let high = middle
  else
    let low = middle
  end
  let bisection = bisection + 1
end
let channel_offset_a = (low + high) / 2
let offset_edge_a = span - abs(channel_offset_a - preamp_only_a)
echo "channel_offset_a = $&channel_offset_a"
echo "offset_edge_a = $&offset_edge_a"

* ----- array reads --------------------------------------------------------
alter Vstep dc = 0
alter Vena dc = 0
alter Venb dc = 1
tran 20p 16n
let half = v(VDD)[0] / 2
meas tran wl_at when v(WLB)=$&half rise=1
meas tran sae_at when v(SAE)=$&half rise=1
meas tran q_rise when v(xch.q)=$&half rise=1
meas tran dout_rise when v(DOUT)=$&half rise=1
meas tran q_fall when v(xch.q)=$&half fall=1 td=11n
meas tran dout_fall when v(DOUT)=$&half fall=1 td=11n
meas tran outp_read find v(xch.outp) at=$&sae_at
meas tran outn_read find v(xch.outn) at=$&sae_at
let preamp_swing_v = outp_read - outn_read
let dout_rise_delay_s = dout_rise - q_rise
let dout_fall_delay_s = dout_fall - q_fall

* Clamp settling: the preamplifier diode's voltage after the word line
meas tran int_start find v(xch.int) at=1n
meas tran int_final avg v(xch.int) from=9.5n to=9.9n
let int_level = int_start + (1 - exp(-1)) * (int_final - int_start)
meas tran int_at when v(xch.int)=$&int_level cross=1 td=1n
let clamp_tau_s = int_at - wl_at

* Bit line, access device on and off, at the end of the word line
meas tran vclamp_v avg v(BLT) from=9.5n to=9.9n
meas tran mid_on avg v(xcellt.mid) from=9.5n to=9.9n
meas tran cell_on avg i(Vslt) from=9.5n to=9.9n
let r_access_ohm = mid_on / cell_on

echo "preamp_swing_v = $&preamp_swing_v"
echo "latch_high_v = $&outp_read"
echo "latch_low_v = $&outn_read"
echo "dout_rise_delay_s = $&dout_rise_delay_s"
echo "dout_fall_delay_s = $&dout_fall_delay_s"
echo "clamp_tau_s = $&clamp_tau_s"
echo "vclamp_v = $&vclamp_v"
echo "r_access_ohm = $&r_access_ohm"

* ----- access device off ---------------------------------------------------
* Its current at -40 C lies in femtoamperes, far below the transient's
* tolerance, so it comes from an operating point at a tight one.
option abstol=1e-18
op
let r_off_ohm = v(xofft.mid) / i(Vslo)
let off_current_a = i(Vslo)
echo "r_off_ohm = $&r_off_ohm"
echo "off_current_a = $&off_current_a"

* Run time
rusage all
.endc
.end
