* model latch deck: sense latch decision at two input sizes, both signs
* ---------------------------------------------------------------------------
* latch.sp   decision times for the regenerative fit
* ---------------------------------------------------------------------------
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The large input takes the latch input levels of an array read at SAE,
* the small one 5 mV about the common mode of the gain runs.
.param small=5m common={vdd - 0.1} high={vdd} low={vdd - 0.4}
.param sp={common + small/2} sn={common - small/2}

* ----- supplies ------------------------------------------------------------
Vdd     VDD     0       {vdd}
Vss     VSS     0       0

* ----- preamplifier outputs ------------------------------------------------
* One decision every 4 ns: a priming decision of 0, then +small, -small,
* +large and -large. Inputs change while SAE is low.
Vinp    SRCP    0       PWL(0 {sn} 4.2n {sn} 4.25n {sp} 8.2n {sp} 8.25n {sn} 12.2n {sn} 12.25n {high} 16.2n {high} 16.25n {low})
Vinn    SRCN    0       PWL(0 {sp} 4.2n {sp} 4.25n {sn} 8.2n {sn} 8.25n {sp} 12.2n {sp} 12.25n {low} 16.2n {low} 16.25n {high})
XRp     SRCP    INP     VSS     rppd w=0.5u l=19u
XRn     SRCN    INN     VSS     rppd w=0.5u l=19u
XCp     INP     VSS     cparasitic c=10f
XCn     INN     VSS     cparasitic c=10f

* ----- SAE from a kit buffer -----------------------------------------------
Vsae    SAE_IN  0       PWL(0 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 5.95n 0 6.05n {vdd} 7.95n {vdd} 8.05n 0 9.95n 0 10.05n {vdd} 11.95n {vdd} 12.05n 0 13.95n 0 14.05n {vdd} 15.95n {vdd} 16.05n 0 17.95n 0 18.05n {vdd} 19.95n {vdd} 20.05n 0)
Xsae    SAE     SAE_IN  VDD     VSS     sg13g2_buf_8
XCsae   SAE     VSS     cparasitic c=20f

* ----- latch under test, three more on SAE ---------------------------------
Xdut    VDD     VSS     INP     INN     SAE     Q       QB      sense_latch
Xload1  VDD     VSS     VDD     VSS     SAE     Q1      QB1     sense_latch
Xload2  VDD     VSS     VDD     VSS     SAE     Q2      QB2     sense_latch
Xload3  VDD     VSS     VDD     VSS     SAE     Q3      QB3     sense_latch

* ----- output load: kit D latch and wire -----------------------------------
XCq     Q       VSS     cparasitic c=5f
XCqb    QB      VSS     cparasitic c=5f
Xout    DOUT    Q       SAE     VDD     VSS     sg13g2_dlhq_1

.control
save v(VDD) v(SAE) v(Q)
tran 10p 21n
let half = v(VDD)[0] / 2
meas tran small_rise_s TRIG v(SAE) VAL=$&half TD=5n RISE=1 TARG v(Q) VAL=$&half TD=5n RISE=1
meas tran small_fall_s TRIG v(SAE) VAL=$&half TD=9n RISE=1 TARG v(Q) VAL=$&half TD=9n FALL=1
meas tran large_rise_s TRIG v(SAE) VAL=$&half TD=13n RISE=1 TARG v(Q) VAL=$&half TD=13n RISE=1
meas tran large_fall_s TRIG v(SAE) VAL=$&half TD=17n RISE=1 TARG v(Q) VAL=$&half TD=17n FALL=1
echo "decision_small_rise_s = $&small_rise_s"
echo "decision_small_fall_s = $&small_fall_s"
echo "decision_large_rise_s = $&large_rise_s"
echo "decision_large_fall_s = $&large_fall_s"

* Run time
rusage all
.endc
.end
