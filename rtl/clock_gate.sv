// ---------------------------------------------------------------------------
// clock_gate.sv   kit clock-gate cell, latch and AND in simulation
// ---------------------------------------------------------------------------
module clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 latch_and (.GCLK, .CLK, .GATE);
`else
    logic enable;

    // Transparent while CLK is low, as in the kit cell
    always_latch
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK && enable;
`endif

endmodule
