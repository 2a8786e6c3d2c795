* ---------------------------------------------------------------------------
* preamp.spice   cross-mirrored current preamplifier, outputs precharged
* ---------------------------------------------------------------------------

.subckt preamp VDD VSS INT INC EQ_N OUTP OUTN

* ----- PMOS diodes for the clamp currents ----------------------------------
* 8u/0.3u keeps INT near 0.5 V at 23 uA at ss_cold, above the clamp cascode
XPdt   INT   INT   VDD VDD sg13_lv_pmos w=8u    l=0.3u ng=2 ad=1.36p  as=2.72p  pd=8.68u ps=17.36u
XPdc   INC   INC   VDD VDD sg13_lv_pmos w=8u    l=0.3u ng=2 ad=1.36p  as=2.72p  pd=8.68u ps=17.36u

* ----- PMOS copies ---------------------------------------------------------
* 2.4 um2 for 1.4 mV sigma; larger copies load OUTP and OUTN and cost gain
XPtp   OUTP  INT   VDD VDD sg13_lv_pmos w=8u    l=0.3u ng=2 ad=1.36p  as=2.72p  pd=8.68u ps=17.36u
XPtn   NDT   INT   VDD VDD sg13_lv_pmos w=8u    l=0.3u ng=2 ad=1.36p  as=2.72p  pd=8.68u ps=17.36u
XPcn   OUTN  INC   VDD VDD sg13_lv_pmos w=8u    l=0.3u ng=2 ad=1.36p  as=2.72p  pd=8.68u ps=17.36u
XPcp   NDC   INC   VDD VDD sg13_lv_pmos w=8u    l=0.3u ng=2 ad=1.36p  as=2.72p  pd=8.68u ps=17.36u

* ----- NMOS mirrors --------------------------------------------------------
* The diodes are 1.24 times wider than the copies. The copies sit near VDD,
* where channel-length modulation adds about as much again, so with equal
* currents both outputs settle about 0.3 V below VDD instead of drifting
* towards mid-rail, and the latch keeps a high common mode.
XNdt   NDT   NDT   VSS VSS sg13_lv_nmos w=3.1u  l=1u   ng=1 ad=1.054p as=1.054p pd=6.88u ps=6.88u
XNtn   OUTN  NDT   VSS VSS sg13_lv_nmos w=2.5u  l=1u   ng=1 ad=0.85p  as=0.85p  pd=5.68u ps=5.68u
XNdc   NDC   NDC   VSS VSS sg13_lv_nmos w=3.1u  l=1u   ng=1 ad=1.054p as=1.054p pd=6.88u ps=6.88u
XNcp   OUTP  NDC   VSS VSS sg13_lv_nmos w=2.5u  l=1u   ng=1 ad=0.85p  as=0.85p  pd=5.68u ps=5.68u

* ----- EQ to VDD -----------------------------------------------------------
* 1u, precharges in well under the idle time and adds little output load
XPeqp  OUTP  EQ_N  VDD VDD sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p as=0.34p  pd=2.68u ps=2.68u
XPeqn  OUTN  EQ_N  VDD VDD sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p as=0.34p  pd=2.68u ps=2.68u
XPeqs  OUTP  EQ_N  OUTN VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p  pd=2.68u ps=2.68u

.ends preamp
