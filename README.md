<!-- ------------------------------------------------------------------------
     README.md   Lovtwin read path
     ------------------------------------------------------------------------ -->
# Lovtwin

Lovtwin is the read path of an embedded resistive non-volatile memory on IHP
SG13G2, for boot and trim storage beside a microcontroller. A 16 by 16 array
of one-transistor-one-resistor cells stores each bit as a complementary pair
on neighbouring bit lines, one cell at 10 kOhm and the other at 1 MOhm. Four
sense channels hold both bit lines of the selected pair at VREF (0.2 V) and
compare the two cell currents directly, so the macro has no reference
column and both lines of a pair share the same wire drop. A read returns a
4-bit word ten clock cycles after its request, at 500 MHz.

## 1 Block diagram

```
 CLK REQ ADDR[4:0]        VREF
      |                    |
 +----v-----+  RA[3:0] +---v---------------------------------------------+
 | read_ctrl|--WLEN--->| row_decoder --WL[15:0]--> array 16 x 16 (1T1R)  |
 |  (logic) |--SEL0/1->| col_mux x4: force and sense gates a bit line    |
 |          |--EQ_N, SAE, OLE--> sense_channel x4:                      |
 +----------+          |   clamp T, clamp C -> preamp -> sense_latch     |
                       |   -> D latch -> DOUT[c]                         |
                       | bias (constant gm, start-up) -> every clamp     |
                       +-------------------------------------------------+
```

## 2 Results

RESULTS_TABLE

## 3 Use

The main job reads eight words at typical and prints the words read
correctly and the access time:

    make read

The tests (converter and generator tests, then every block bench at
typical through the sign-off command) run with:

    make test

## 4 Tools

The project needs the sign-off command `signoff`, which runs the benches at
every corner and mismatch sample and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. It also
needs ngspice, OpenVAF, xschem, Yosys with read_slang, Verilator, Icarus
Verilog and the IHP SG13G2 kit under PDK_ROOT. `.ci/run` builds everything
from source, runs the tests and `signoff run` on each configuration in
signoff/.

Items not met or not built yet are listed in signoff/pending, which CI
prints.
