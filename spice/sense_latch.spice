* ---------------------------------------------------------------------------
* sense_latch.spice   StrongARM comparator with NAND SR latch
* ---------------------------------------------------------------------------

.subckt sense_latch VDD VSS INP INN SAE Q QB

* ----- tail and input pair -------------------------------------------------
* tail 4u, larger only loads SAE
XMtail  TAIL    SAE     VSS     VSS sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
* 1.04 um2 each, 6 mV offset sigma for the latch; short channel for gain
XMinp   DSET    INP     TAIL    VSS sg13_lv_nmos w=8u   l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMinn   DRESET  INN     TAIL    VSS sg13_lv_nmos w=8u   l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u

* ----- regenerative pair ---------------------------------------------------
* 2u each, wider pairs gained nothing at ss_cold
XMns    SETN    RESETN  DSET    VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMnr    RESETN  SETN    DRESET  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMps    SETN    RESETN  VDD     VDD sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpr    RESETN  SETN    VDD     VDD sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----- precharge while SAE low ---------------------------------------------
* 1u each. DSET and DRESET are left to charge to VDD - Vth through the
* regenerative NMOS, which saves about 50 ps at ss_cold.
XMcs    SETN    SAE     VDD     VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcr    RESETN  SAE     VDD     VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----- output buffers ------------------------------------------------------
* A NAND input loaded SETN with a capacitance that depended on the stored
* state, which gave a hysteresis above 5 mV. The inverters load both outputs
* alike whatever the SR latch holds, and are kept small to load SETN lightly.
XMsi1p  SETI    SETN    VDD     VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsi1n  SETI    SETN    VSS     VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMri1p  RESETI  RESETN  VDD     VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMri1n  RESETI  RESETN  VSS     VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsi2p  SETB    SETI    VDD     VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsi2n  SETB    SETI    VSS     VSS sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMri2p  RESETB  RESETI  VDD     VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMri2n  RESETB  RESETI  VSS     VSS sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----- NAND SR latch -------------------------------------------------------
* 1u, drives the D latch input and wire
XMqp1   Q       SETB    VDD     VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMqp2   Q       QB      VDD     VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMqn1   Q       SETB    QSTACK  VSS sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMqn2   QSTACK  QB      VSS     VSS sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbp1   QB      RESETB  VDD     VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbp2   QB      Q       VDD     VDD sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn1   QB      RESETB  QBSTACK VSS sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn2   QBSTACK Q       VSS     VSS sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends sense_latch
