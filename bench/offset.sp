* offset bench: input-referred current offset of one sense channel
* ---------------------------------------------------------------------------
* offset.sp   channel offset by bisection on the current step
* ---------------------------------------------------------------------------
.include ../spice/sense_channel.spice
.include ../spice/clamp.spice
.include ../spice/preamp.spice
.include ../spice/sense_latch.spice
.include ../spice/bias.spice
.include ../build/netlist/col_mux.spice


* Cells of 20 kOhm give 10 uA on both lines at VREF.
.model cell_20k rram r_low=20k r_high=1meg
.option klu reltol=2e-4

* ----- supplies, reference and bench drivers ------------------------------
Vdd     VDD     0       {vdd}
Vddb    VDDB    0       {vdd}
Vddd    VDDD    0       {vdd}
Vref    VREFS   0       {vref}
XRref   VREFS   VREF    0       rppd w=0.5u l=1.9u

* ----- bias ----------------------------------------------------------------
Xbias   VDDB    0       VREF    VBP     VBN     bias

* ----- cells and word line -------------------------------------------------
* Each cell is a 20 kOhm element behind a kit access device, as in the array,
* so both reads start from idle lines that carry the bleed alone.
Vwl     WL_IN   0       PWL(0 0 0.05n {vdd} 3.95n {vdd} 4n 0 9.95n 0 10n {vdd} 13.95n {vdd} 14n 0)
Xwl     WL      WL_IN   VDDD    0       sg13g2_buf_4
XCwl    WL      0       cparasitic c=20f
Ncellt  BLT     MIDT    cell_20k state=1
Ncellc  BLC     MIDC    cell_20k state=1
XMacct  MIDT    WL      0       0       sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=1.5p as=0.51p pd=5u ps=3.68u
XMaccc  MIDC    WL      0       0       sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=1.5p as=0.51p pd=5u ps=3.68u
XCblt   BLT     0       cparasitic c=30f
XCblc   BLC     0       cparasitic c=30f

* The step dI is split between the lines and flows while the word line is
* high. The first read primes the latches with the step of Vprime and is
* not measured. Both steps are set with alter, so a bisection step needs no
* new parse of the netlist.
Vstep   STEP    0       dc 0
Vprime  PRIME   0       dc -10u
Vwin    WIN     0       PWL(0 0 10n 0 10.1n 1 13.95n 1 14.05n 0)
Vwinp   WINP    0       PWL(0 0 0.1n 1 3.95n 1 4.05n 0)
Bstept  BLT     0       I = (v(PRIME) * v(WINP) + v(STEP) * v(WIN)) / 2
Bstepc  BLC     0       I = -(v(PRIME) * v(WINP) + v(STEP) * v(WIN)) / 2

* ----- multiplexer, pair 0 selected ----------------------------------------
Vsel0   SEL0    0       {vdd}
Vsel1   SEL1    0       0
Xmux    VDD     0       BLT     BLC     BLU0    BLU1    SEL0    SEL1    XT      ST      XC      SC      col_mux
XCblu0  BLU0    0       cparasitic c=30f
XCblu1  BLU1    0       cparasitic c=30f

* ----- read sequence, E0 at 0 and 10 ns ------------------------------------
Veq     EQ_IN   0       PWL(0 0 0.95n 0 1n {vdd} 3.95n {vdd} 4n 0 10.95n 0 11n {vdd} 13.95n {vdd} 14n 0)
Vsae    SAE_IN  0       PWL(0 0 1.95n 0 2n {vdd} 3.95n {vdd} 4n 0 11.95n 0 12n {vdd} 13.95n {vdd} 14n 0)
Vole    OLE_IN  0       PWL(0 0 1.95n 0 2n {vdd} 3.95n {vdd} 4n 0 11.95n 0 12n {vdd} 13.95n {vdd} 14n 0)
Xeq     EQ_N    EQ_IN   VDDD    0       sg13g2_buf_4
Xsae    SAE     SAE_IN  VDDD    0       sg13g2_buf_8
Xole    OLE     OLE_IN  VDDD    0       sg13g2_buf_2

* ----- channel under test --------------------------------------------------
Xch     VDD     0       VREF    VBP     VBN     XT      ST      XC      SC      EQ_N    SAE     OLE     DOUT    sense_channel
XCdout  DOUT    0       cparasitic c=10f
Xnext   DNEXT   DOUT    VDD     0       sg13g2_inv_1

.control
save v(VDD) v(DOUT) i(Vdd) i(Vddb)

* ----- bisection on dI -----------------------------------------------------
* DOUT high means the channel read a 1, so the flip point lies below.
* Six steps over 12 uA resolve 188 nA. The range is five sigma of the
* 200-sample run (1.15 uA), and a channel beyond it reads at its edge,
* outside the offset row.
let lo   = -6u
let hi   = 6u
let step = 0
while step < 6
  let mid = (lo + hi) / 2
  let prime = mid - 4u
  alter Vstep dc = $&mid
  alter Vprime dc = $&prime
  tran 0.1n 15n
  meas tran dout_v FIND v(DOUT) AT=14.9n
  let half = v(VDD)[0] / 2
  if dout_v > half
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end

* ----- results -------------------------------------------------------------
let offset_ua = (lo + hi) / 2 * 1e6
print offset_ua
meas tran ibias_s  AVG i(Vddb) FROM=6n TO=10n
meas tran iidle_s  AVG i(Vdd)  FROM=6n TO=10n
meas tran iread_s  AVG i(Vdd)  FROM=10n TO=14n
let ibias_ua   = -ibias_s * 1e6
let ichan_idle_ua = -iidle_s * 1e6
let ichan_read_ua = -iread_s * 1e6
print ibias_ua ichan_idle_ua ichan_read_ua

* Run time, for the run-cost table
rusage all
.endc

.end
