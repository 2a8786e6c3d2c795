* noise bench: input-referred current noise of one sense channel
* ---------------------------------------------------------------------------
* noise.sp   channel noise in the read state, typical corner
* ---------------------------------------------------------------------------
* The channel is held in its read state (word line up, EQ released, SAE
* low) with both cells at 20 kOhm, so the preamplifier sits at its balanced
* point. ngspice has no periodic noise analysis and its devices are silent
* in transient, so this small-signal .noise around that point is an
* estimate of the noise that the read integrates between EQ and SAE.
* The cell model has no noise sources, so the figure is that of the access
* devices, multiplexer, clamps, preamplifier and bias.

* ----- kit models, typical ---------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.temp 25

.include ../../spice/sense_channel.spice
.include ../../spice/clamp.spice
.include ../../spice/preamp.spice
.include ../../spice/sense_latch.spice
.include ../../spice/bias.spice
.include ../../build/netlist/col_mux.spice

.param vdd=1.2 vref=0.2
.model cell_20k rram r_low=20k r_high=1meg

* ----- supplies and reference ------------------------------------------------
Vdd     VDD     0       {vdd}
Vref    VREFS   0       {vref}
XRref   VREFS   VREF    0       rppd w=0.5u l=1.9u
Xbias   VDD     0       VREF    VBP     VBN     bias

* ----- cells, word line up -----------------------------------------------------
Ncellt  BLT     MIDT    cell_20k state=1
Ncellc  BLC     MIDC    cell_20k state=1
XMacct  MIDT    VDD     0       0       sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=1.5p as=0.51p pd=5u ps=3.68u
XMaccc  MIDC    VDD     0       0       sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=1.5p as=0.51p pd=5u ps=3.68u
XCblt   BLT     0       cparasitic c=30f
XCblc   BLC     0       cparasitic c=30f

* Test input, a current drawn from the true bit line
Iin     BLT     0       dc 0 ac 1

* ----- multiplexer, pair 0 selected --------------------------------------------
Vsel0   SEL0    0       {vdd}
Vsel1   SEL1    0       0
Xmux    VDD     0       BLT     BLC     BLU0    BLU1    SEL0    SEL1    XT      ST      XC      SC      col_mux
XCblu0  BLU0    0       cparasitic c=30f
XCblu1  BLU1    0       cparasitic c=30f

* ----- channel in its read state ------------------------------------------------
Veq     EQ_N    0       {vdd}
Vsae    SAE     0       0
Vole    OLE     0       0
Xch     VDD     0       VREF    VBP     VBN     XT      ST      XC      SC      EQ_N    SAE     OLE     DOUT    sense_channel

.control
op
print v(xch.outp) v(xch.outn) v(xt) v(xc)

* Transresistance from the test current to the latch input
ac dec 20 1k 10g
let zt = abs(v(xch.outp) - v(xch.outn))
meas ac zt_dc_ohm find zt at=1k
let zt_kohm = zt_dc_ohm / 1e3
set zt_ohm = "$&zt_dc_ohm"
meas ac f3db_hz when zt=$&zt_dc_ohm*0.7071 fall=1
print zt_kohm f3db_hz

* Output noise over 1 kHz to 10 GHz, referred to the test current. The
* preamplifier's own pole limits the integral.
noise v(xch.outp, xch.outn) Iin dec 20 1k 10g
setplot noise1

let in_1meg_pa = inoise_spectrum[60] * 1e12
let in_100meg_pa = inoise_spectrum[100] * 1e12
print frequency[60] frequency[100] in_1meg_pa in_100meg_pa
setplot noise2

let vout_rms_mv = onoise_total * 1e3
let in_rms_na = onoise_total / $zt_ohm * 1e9
print vout_rms_mv in_rms_na
.endc
.end
