* ---------------------------------------------------------------------------
* bias.spice   constant-gm reference with start-up for the clamps
* ---------------------------------------------------------------------------

.subckt bias VDD VSS VREF VBP VBN

XMn1  VC    VC    VSS   VSS  sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XMn2  VBP   VC    RS    VSS  sg13_lv_nmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=85.08u ps=95.68u
XRs   RS    VSS   VSS  rppd w=0.5u l=55u
XMp1  VBP   VBP   VDD   VDD  sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMp2  VC    VBP   VDD   VDD  sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

XMp3  VBN   VBP   VDD   VDD  sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMn3  VBN   VBN   VSS   VSS  sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

XMsp  SX    VSS   VDD   VDD  sg13_lv_pmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMsn  SX    VBN   VSS   VSS  sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs   VBP   SX    VC    VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

XCr   VREF  VSS   cap_cmim w=25u l=25u
XCp   VBP   VDD   cap_cmim w=15u l=15u
XCn   VBN   VSS   cap_cmim w=15u l=15u

.ends bias
