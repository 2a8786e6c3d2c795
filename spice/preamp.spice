* ---------------------------------------------------------------------------
* preamp.spice   cross-mirrored current preamplifier with EQ to VDD
* ---------------------------------------------------------------------------

.subckt preamp VDD VSS INT INC EQ_N OUTP OUTN

* ----- PMOS diodes, clamp currents -----------------------------------------
* 8u/0.3u keeps INT above 0.45 V at 26 uA, ss_cold, for the clamp cascode
XPdt   INT   INT   VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XPdc   INC   INC   VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* ----- PMOS copies ---------------------------------------------------------
* 2.4 um2 each, 1.4 mV sigma
XPtp   OUTP  INT   VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XPtn   NDT   INT   VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XPcn   OUTN  INC   VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XPcp   NDC   INC   VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* ----- NMOS mirrors --------------------------------------------------------
* long channel for strong inversion, 2.5 um2 each, 2.5 mV sigma
XNdt   NDT   NDT   VSS VSS sg13_lv_nmos w=3.1u l=1u ng=1 ad=1.054p as=1.054p pd=6.88u ps=6.88u
XNtn   OUTN  NDT   VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XNdc   NDC   NDC   VSS VSS sg13_lv_nmos w=3.1u l=1u ng=1 ad=1.054p as=1.054p pd=6.88u ps=6.88u
XNcp   OUTP  NDC   VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* ----- EQ to VDD -----------------------------------------------------------
XPeqp  OUTP  EQ_N  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPeqn  OUTN  EQ_N  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPeqs  OUTP  EQ_N  OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends preamp
