* decision bench: sense latch decision time for 5 mV at the precharged common mode
* ---------------------------------------------------------------------------
* decision.sp   sense latch decision time, both polarities
* ---------------------------------------------------------------------------
.include ../spice/sense_latch.spice
.include ../spice/wires.spice

* The preamplifier outputs sit 0.1 V to 0.15 V below VDD when SAE rises.
* The control block runs both ends.
.param drop = 0.1
.param vcm  = {vdd - drop}
.param vin  = 5m

* ----- supplies ------------------------------------------------------------
Vdd     VDD     0       {vdd}
Vss     VSS     0       0

* ----- preamplifier outputs ------------------------------------------------
* The inputs start at the opposite sign so that the first decision, at 2 ns,
* primes the SR latch to Q = 0 and is not measured. The differential changes
* while SAE is low and settles through 10 kOhm long before the next SAE edge.
Vinp    SRCP    0       PWL(0 {vcm - vin/2} 4.2n {vcm - vin/2} 4.25n {vcm + vin/2} 8.2n {vcm + vin/2} 8.25n {vcm - vin/2})
Vinn    SRCN    0       PWL(0 {vcm + vin/2} 4.2n {vcm + vin/2} 4.25n {vcm - vin/2} 8.2n {vcm - vin/2} 8.25n {vcm + vin/2})
XRp     SRCP    INP     VSS     rppd w=0.5u l=19u
XRn     SRCN    INN     VSS     rppd w=0.5u l=19u
* preamplifier drains and wire
XCp     INP     VSS     cparasitic c=10f
XCn     INN     VSS     cparasitic c=10f

* ----- SAE from a kit buffer, through the macro's SAE wire -----------------
* The latch under test sits at the far tap, channel 0's.
Vclk    SAE_IN  0       PWL(0 0 1.95n 0 2.05n {vdd} 3.95n {vdd} 4.05n 0 5.95n 0 6.05n {vdd} 7.95n {vdd} 8.05n 0 9.95n 0 10.05n {vdd} 11.95n {vdd} 12.05n 0)
Xsae    SAED    SAE_IN  VDD     VSS     sg13g2_buf_8
Xwsae   SAED    SAE     SAE1    SAE2    SAE3    VSS     wire_sae

* ----- latch under test ----------------------------------------------------
Xdut    VDD     VSS     INP     INN     SAE     Q       QB      sense_latch

* other three channels on SAE
Xload1  VDD     VSS     VDD     VSS     SAE1    Q1      QB1     sense_latch
Xload2  VDD     VSS     VDD     VSS     SAE2    Q2      QB2     sense_latch
Xload3  VDD     VSS     VDD     VSS     SAE3    Q3      QB3     sense_latch

* ----- output load: kit D latch and wire -----------------------------------
XCq     Q       VSS     cparasitic c=5f
XCqb    QB      VSS     cparasitic c=5f
* OLE follows SAE in a read, so the D latch is open
Xout    DOUT    Q       SAE     VDD     VSS     sg13g2_dlhq_1

* ----- measures ------------------------------------------------------------
.control
save v(VDD) v(SAE) v(Q)
foreach common 0.1 0.15
  alterparam drop = $common
  reset
  echo "common mode VDD - $common V"
  tran 10p 13n
  let half = v(VDD)[0] / 2

* Q rises at the second decision and falls at the third. A missing edge
* leaves its preset of 1 s, which fails the row.
  let rise_s = 1
  meas tran rise_s TRIG v(SAE) VAL=$&half TD=5n RISE=1 TARG v(Q) VAL=$&half TD=5n RISE=1
  let decision_ns = rise_s * 1e9
  print decision_ns
  let fall_s = 1
  meas tran fall_s TRIG v(SAE) VAL=$&half TD=9n RISE=1 TARG v(Q) VAL=$&half TD=9n FALL=1
  let decision_ns = fall_s * 1e9
  print decision_ns
end

* Run time, for the run-cost table
rusage all
.endc

.end
