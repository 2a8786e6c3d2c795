// ---------------------------------------------------------------------------
// rram.va   two-state resistive cell, read model
// ---------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module rram(te, be);
    inout te, be;
    electrical te, be;

    // state 1 is the low-resistance (set) cell, 0 the high-resistance one
    (* type="instance" *) parameter real state = 1 from [0:1];
    parameter real r_low  = 10e3 from (0:inf);
    parameter real r_high = 1e6  from (0:inf);
    parameter real c_cell = 0.1e-15 from [0:inf);

    real r_cell;

    analog begin
        r_cell = (state > 0.5) ? r_low : r_high;
        I(te, be) <+ V(te, be) / r_cell;
        I(te, be) <+ c_cell * ddt(V(te, be));
    end
endmodule
