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

## 2 Ports

The macro has the ports given below. Logic levels are VDD and VSS.

| Port        | Direction | Description                                              |
|-------------|-----------|----------------------------------------------------------|
| VDD, VSS    | supply    | 1.08 V to 1.32 V                                         |
| CLK         | input     | 500 MHz clock                                            |
| RST_N       | input     | asynchronous reset, active low                           |
| REQ         | input     | read request, sampled on the rising CLK edge             |
| ADDR[4:0]   | input     | word address, sampled with REQ                           |
| VREF        | input     | clamp reference, 0.2 V from a source of 1 kOhm           |
| DOUT[3:0]   | output    | read data, held until the next read                      |
| VALID       | output    | high from the output-latch close until the next read     |

RST_N must stay low until at least 1 us after VDD and VREF are stable. The
bias reference and the clamps settle in that time, and the controller
counts clock edges only, so a read made earlier can return a wrong word with
VALID high. While WLEN is low both pairs of every column multiplexer stay
on, so the clamps hold every bit line at VREF between reads.

## 3 Results

The figures below come from one whole `.ci/run` on a clean clone
(`signoff run signoff/lovtwin.toml`, SIGNOFF OPEN), all on the schematic,
with no layout drawn yet. Worst means the worst over the five corners (tt,
ss_cold, ff_hot, sf_hot, fs_cold) unless the row names a corner.

| Row                                   | Limit          | Worst          | Where             |
|---------------------------------------|----------------|----------------|-------------------|
| Words read of eight, typical          | at least 8     | 8              | tt                |
| Words read of eight, every corner     | at least 8     | 8              | every corner      |
| Words read of eight, 10 mismatch runs | at least 8     | 8              | every sample, tt  |
| Access time                           | at most 6 ns   | 3.38 ns        | ss_cold           |
| Access time at typical (stretch)      | at most 3 ns   | 2.85 ns        | tt                |
| Latch decision, 5 mV                  | at most 1.5 ns | 0.74 ns        | ss_cold           |
| Offset, 3 sigma of 40 samples         | within 4 uA    | 2.85 uA        | tt                |
| Voltage across the low-resistance cell| 0.15 to 0.25 V | 0.160 V        | ss_cold           |
| Clamp phase margin, both cell states  | at least 55 deg| 64.0 deg       | ff_hot, idle state|
| Supply current, 50 MHz reads          | at most 800 uA | 590 uA         | tt                |
| Bias settling after the supply ramp   | at most 1 us   | 0.36 us        | ss_cold, 0.1 us   |
| First word after power-up             | at least 1     | 1              | every corner      |
| Word line at 90% after RA or WLEN     | at most 0.6 ns | 0.48 ns        | ss_cold           |
| Addresses with exactly one word line  | 16             | 16             | every corner      |

The model, the controller's benches and its OpenROAD flow are not built
yet, and their rows stand in signoff/pending with the other open items.
The path bench also prints the peak voltage across any cell of the rows
read, about 0.52 V for roughly 1 ns when the word line falls at E2.

## 4 Use

The main job reads eight words at typical and prints the words read
correctly and the access time:

    make read

The tests (a Verilator lint and an Icarus compile of the controller, then
the tests of the netlist converter and the array generator) run with:

    make test

A path run takes about 5.6 CPU minutes at one thread (`make read` at tt,
schematic, measured with `time` on this machine).

## 5 Tools

The project needs the sign-off command `signoff`, which runs the benches at
every corner and mismatch sample and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. It also
needs ngspice, OpenVAF, xschem, Yosys with read_slang, Verilator, Icarus
Verilog and the IHP SG13G2 kit under PDK_ROOT. `.ci/run` builds everything
from source, runs the tests and `signoff run` on each configuration in
signoff/.

Items not met or not built yet are listed in signoff/pending, which CI
prints.
