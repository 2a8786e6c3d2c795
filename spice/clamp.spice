* ---------------------------------------------------------------------------
* clamp.spice   bit-line clamp, symmetrical OTA and NMOS cascode
* ---------------------------------------------------------------------------

.subckt clamp VDD VSS VREF VBP VBN X S OUT

* ----- OTA tail and input pair ---------------------------------------------
* 5 uA tail, five 1 uA fingers of the bias PMOS
XMt   TAIL  VBP   VDD   VDD  sg13_lv_pmos w=5u l=1u ng=5 ad=1.1p as=1.1p pd=8.2u ps=8.2u
* W/L 23 for weak inversion, 2.8 um2 for offset. The wells go to VDD so that
* body effect lifts the tail, because with the bulk on the tail a slow NMOS
* and fast PMOS at 105 C left the pair under 0.1 V of drain headroom.
* Drawn AABBBBAA with tail strips at both ends, so each drain is two inner
* strips. The end dummies hold gate and both strips on TAIL and stay off.
XM1   D1    VREF  TAIL  VDD  sg13_lv_pmos w=8u l=0.35u ng=4 ad=1.52p as=1.52p pd=9.52u ps=9.52u
XM2   D2    S     TAIL  VDD  sg13_lv_pmos w=8u l=0.35u ng=4 ad=1.52p as=1.52p pd=9.52u ps=9.52u
XMd1  TAIL  TAIL  TAIL  VDD  sg13_lv_pmos w=2u l=0.35u ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u
XMd2  TAIL  TAIL  TAIL  VDD  sg13_lv_pmos w=2u l=0.35u ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u

* ----- NMOS mirrors --------------------------------------------------------
* 0.48 um2, small on purpose as their poles set the loop speed
XM3   D1    D1    VSS   VSS  sg13_lv_nmos w=0.6u l=0.8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM4   D2    D2    VSS   VSS  sg13_lv_nmos w=0.6u l=0.8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM5   G5    D1    VSS   VSS  sg13_lv_nmos w=0.6u l=0.8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM6   D65   D2    VSS   VSS  sg13_lv_nmos w=0.6u l=0.8u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ----- Mirror cascodes -----------------------------------------------------
* The cascodes hold the M5 and M6 drains near the diode voltage. Without
* them drain-induced mismatch with the gate near 0.8 V leaves the bit line
* 8 mV low at ss_cold.
XM5c  G     VK    G5    VSS  sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM6c  D6    VK    D65   VSS  sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
* 1 uA stack at the current densities of M3 and of the cascodes
XMk   VK    VBP   VDD   VDD  sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMka  VK    VK    KM    VSS  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMkb  KM    KM    VSS   VSS  sg13_lv_nmos w=0.24u l=0.8u ng=1 ad=0.0816p as=0.0816p pd=1.16u ps=1.16u

* ----- PMOS output mirror --------------------------------------------------
* 0.4 um2, ceiling about VDD - 0.15 V
XM7   D6    D6    VDD   VDD  sg13_lv_pmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM8   G     D6    VDD   VDD  sg13_lv_pmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* ----- Cascode and bleed ---------------------------------------------------
* wide for a low Vgs at 26 uA, gate headroom at ss_cold
XMc   OUT   G     X     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
* 12 uA, 24 um2 for 2% sigma between the T and C bleeds. The larger bleed
* shrinks the sag when a low-resistance cell turns on.
XMb   X     VBN   VSS   VSS  sg13_lv_nmos w=12u l=2u ng=12 ad=2.28p as=2.58p pd=16.56u ps=19.16u

* ----- Compensation --------------------------------------------------------
* 54 fF with a 22 kOhm zero near 130 MHz. The zero covers the bit-line pole
* when the cascode carries the bleed alone, and the step across the resistor
* speeds the gate after a word-line edge.
XCc   G     CZ    cap_cmim w=6u l=6u
XRz   CZ    VSS   VSS  rppd w=0.5u l=43u

.ends clamp
