// ---------------------------------------------------------------------------
// read_ctrl.sv   Lovtwin read sequencer
// ---------------------------------------------------------------------------
module read_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       REQ,
    input  logic [4:0] ADDR,
    output logic [3:0] RA,
    output logic       WLEN,
    output logic       SEL0,
    output logic       SEL1,
    output logic       EQ_N,
    output logic       SAE,
    output logic       OLE,
    output logic       VALID,
    output logic       READY
);

    // cycle of the read: 0 is idle, 1 to 9 follow E0
    localparam logic [3:0] LAST      = 4'd9;
    localparam logic [3:0] RECONNECT = 4'd8;
    localparam logic [3:0] AFTER_E2  = 4'd3;

    logic       release_first, reset_n;
    logic [3:0] cycle;
    logic       count_clock, step_clock, address_clock, select_clock;

    assign READY = cycle == 0;

    wire start     = REQ && READY;
    wire step      = start || (cycle >= 1 && cycle <= 3);
    wire reconnect = cycle == RECONNECT;

    // Every gate opens while reset is held. The counter's gate clocks the
    // reset synchroniser through the release, and the others let a
    // simulator with no edge on the reset net clock every register into
    // its reset state.
    wire held = !reset_n;

    // Every register sits behind a kit clock-gate cell. The outputs that
    // time the array and the channels (RA, WLEN, SAE, OLE, SEL) leave through
    // one gate cell each and stay aligned, so RA never trails WLEN into the
    // decoder, and CLK drives four gate cells alone. An idle group is clocked
    // only for a request, so REQ, which arrives late in the cycle, reaches the
    // gate cells and no register's data.

    // Cycle counter, clocked while a read or a reset sequence runs or a
    // request waits
    // A reset leaves the sequence where E2 leaves a read, with the word line
    // falling and both pairs parked, so the selects return at its E8 and no
    // request is taken before its E10, after power-up as well.
    clock_gate count_gate (.CLK, .GATE(cycle != 0 || REQ || held), .GCLK(count_clock));

    // Reset synchroniser, on the counter's clock
    always_ff @(posedge count_clock or negedge RST_N) begin
        if (!RST_N) begin
            release_first <= 1'b0;
            reset_n       <= 1'b0;
        end else begin
            release_first <= 1'b1;
            reset_n       <= release_first;
        end
    end

    always_ff @(posedge count_clock or negedge reset_n) begin
        if (!reset_n)
            cycle <= AFTER_E2;
        else if (cycle == 0)
            cycle <= 4'd1;
        else
            cycle <= (cycle == LAST) ? 4'd0 : cycle + 4'd1;
    end

    // Word line and EQ at E0 to E3, sense and output latch on the falling
    // edges of the same gated clock
    clock_gate step_gate (.CLK, .GATE(step || held), .GCLK(step_clock));

    always_ff @(posedge step_clock or negedge reset_n) begin
        if (!reset_n) begin
            WLEN  <= 1'b0;
            EQ_N  <= 1'b0;
            VALID <= 1'b0;
        end else begin
            // E0 up, E2 down
            if (cycle == 0)
                WLEN <= 1'b1;
            else if (cycle == 2)
                WLEN <= 1'b0;

            // released at E1, set at E3
            EQ_N <= cycle == 1 || cycle == 2;

            // VALID down at E0, up at E3 after a read, once DOUT has settled
            // at the slow corner
            if (cycle == 0)
                VALID <= 1'b0;
            else if (EQ_N && !WLEN)
                VALID <= 1'b1;
        end
    end

    // SAE and OLE rise at E1 falling, half a cycle later than an edge
    // would give, because the clamps are still recovering from the
    // word-line step at the slow corners. These half-cycle paths start from
    // WLEN and EQ_N alone, since a decode of the counter behind its gate
    // cell misses the falling edge at the slow corner.
    always_ff @(negedge step_clock or negedge reset_n) begin
        if (!reset_n) begin
            SAE <= 1'b0;
            OLE <= 1'b0;
        end else begin
            SAE <= WLEN && EQ_N;
            OLE <= WLEN && EQ_N;
        end
    end

    // Row address, clocked at E0 only
    clock_gate address_gate (.CLK, .GATE(start || held), .GCLK(address_clock));

    always_ff @(posedge address_clock or negedge reset_n) begin
        if (!reset_n)
            RA <= '0;
        else
            RA <= ADDR[4:1];
    end

    // Selects, clocked at E0 and E8
    // E8: the word line falls slowly after E2, so the unselected pair goes
    // back to its clamps only once every cell is off.
    clock_gate select_gate (.CLK, .GATE(start || reconnect || held), .GCLK(select_clock));

    always_ff @(posedge select_clock or negedge reset_n) begin
        // Both selects low park every pair, and the multiplexer then joins
        // each clamp's sense line to its force line so no clamp loop opens.
        if (!reset_n) begin
            SEL0 <= 1'b0;
            SEL1 <= 1'b0;
        end else begin
            SEL0 <= reconnect || !ADDR[0];
            SEL1 <= reconnect || ADDR[0];
        end
    end

endmodule
