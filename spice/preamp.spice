* ---------------------------------------------------------------------------
* preamp.spice   cross-mirrored current preamplifier, outputs precharged
* ---------------------------------------------------------------------------

.subckt preamp VDD VSS INT INC EQ_N OUTP OUTN

* ----- PMOS diodes for the clamp currents ----------------------------------
* 0.45u for overdrive, which sets their matching more than area does. INT
* sits about 25 mV lower than with 0.3u, still above the clamp cascode.
XPdt   INT   INT   VDD VDD sg13_lv_pmos w=8u    l=0.45u ng=2 ad=1.36p  as=2.72p  pd=8.68u ps=17.36u
XPdc   INC   INC   VDD VDD sg13_lv_pmos w=8u    l=0.45u ng=2 ad=1.36p  as=2.72p  pd=8.68u ps=17.36u

* ----- PMOS copies ---------------------------------------------------------
* Same as the diodes. Larger copies slow INT and INC and lose more gain at
* SAE than their matching gives back.
XPtp   OUTP  INT   VDD VDD sg13_lv_pmos w=8u    l=0.45u ng=2 ad=1.36p  as=2.72p  pd=8.68u ps=17.36u
XPtn   NDT   INT   VDD VDD sg13_lv_pmos w=8u    l=0.45u ng=2 ad=1.36p  as=2.72p  pd=8.68u ps=17.36u
XPcn   OUTN  INC   VDD VDD sg13_lv_pmos w=8u    l=0.45u ng=2 ad=1.36p  as=2.72p  pd=8.68u ps=17.36u
XPcp   NDC   INC   VDD VDD sg13_lv_pmos w=8u    l=0.45u ng=2 ad=1.36p  as=2.72p  pd=8.68u ps=17.36u

* ----- NMOS mirrors --------------------------------------------------------
* Each device is drawn as two halves, one on either side of the centre line.
* The diodes are 1.15 times wider than the copies. The copies sit near VDD,
* where channel-length modulation makes up the difference, so with equal
* currents both outputs settle below VDD instead of drifting towards
* mid-rail, and the latch keeps a high common mode. The ratio also sets the
* gain at SAE, since the nearer VDD the outputs sit, the deeper the PMOS
* copies are in triode. At 1.15 the outputs are about 0.18 V under VDD at SAE.
XNdt1  NDT   NDT   VSS VSS sg13_lv_nmos w=1.55u l=1u   ng=1 ad=0.527p as=0.2945p pd=3.78u ps=1.93u
XNdt2  NDT   NDT   VSS VSS sg13_lv_nmos w=1.55u l=1u   ng=1 ad=0.527p as=0.2945p pd=3.78u ps=1.93u
XNtn1  OUTN  NDT   VSS VSS sg13_lv_nmos w=1.35u l=1u   ng=1 ad=0.459p as=0.2565p pd=3.38u ps=1.73u
XNtn2  OUTN  NDT   VSS VSS sg13_lv_nmos w=1.35u l=1u   ng=1 ad=0.459p as=0.2565p pd=3.38u ps=1.73u
XNdc1  NDC   NDC   VSS VSS sg13_lv_nmos w=1.55u l=1u   ng=1 ad=0.527p as=0.2945p pd=3.78u ps=1.93u
XNdc2  NDC   NDC   VSS VSS sg13_lv_nmos w=1.55u l=1u   ng=1 ad=0.527p as=0.2945p pd=3.78u ps=1.93u
XNcp1  OUTP  NDC   VSS VSS sg13_lv_nmos w=1.35u l=1u   ng=1 ad=0.459p as=0.2565p pd=3.38u ps=1.73u
XNcp2  OUTP  NDC   VSS VSS sg13_lv_nmos w=1.35u l=1u   ng=1 ad=0.459p as=0.2565p pd=3.38u ps=1.73u

* ----- EQ to VDD -----------------------------------------------------------
* 1u, precharges in well under the idle time and adds little output load
XPeqp  OUTP  EQ_N  VDD VDD sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p as=0.34p  pd=2.68u ps=2.68u
XPeqn  OUTN  EQ_N  VDD VDD sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p as=0.34p  pd=2.68u ps=2.68u
XPeqs  OUTP  EQ_N  OUTN VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p  pd=2.68u ps=2.68u

.ends preamp
