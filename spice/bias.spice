* ---------------------------------------------------------------------------
* bias.spice   constant-gm reference with start-up for the clamps
* ---------------------------------------------------------------------------

.subckt bias VDD VSS VREF VBP VBN

* ----- Beta multiplier, 2 uA a branch --------------------------------------
* Wide NMOS keep the core near weak inversion, so its current tracks
* kT/q over R and the gm of the clamps' weak-inversion devices holds.
XMn1  VC    VC    VSS   VSS  sg13_lv_nmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XMn2  VBP   VC    RS    VSS  sg13_lv_nmos w=80u l=1u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
* 28 kOhm poly, nearly flat over temperature
XRs   RS    VSS   VSS  rppd w=0.5u l=55u
* 1 uA a 1 um finger, the unit of the clamp tails
XMp1  VBP   VBP   VDD   VDD  sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMp2  VC    VBP   VDD   VDD  sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* ----- Bleed reference -----------------------------------------------------
* 1 uA a 1 um x 2 um finger, as in the clamp bleed sinks
XMp3  VBN   VBP   VDD   VDD  sg13_lv_pmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMn3  VBN   VBN   VSS   VSS  sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* ----- Start-up ------------------------------------------------------------
* XMsp holds SX high until VBN rises, and XMs feeds the core meanwhile.
* Once started XMs sits with its gate below its source, and the detector
* draws 0.15 uA.
XMsp  SX    VSS   VDD   VDD  sg13_lv_pmos w=0.15u l=40u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMsn  SX    VBN   VSS   VSS  sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs   VBP   SX    VC    VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ----- Decoupling ----------------------------------------------------------
* 0.94 pF on VREF, 1 ns with the 1 kOhm source
XCr   VREF  VSS   cap_cmim w=25u l=25u
* 0.34 pF each, VBP to the supply it is referred to
XCp   VBP   VDD   cap_cmim w=15u l=15u
XCn   VBN   VSS   cap_cmim w=15u l=15u

.ends bias
