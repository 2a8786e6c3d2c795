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
    logic       wlen_fall;
    logic       address_clock, select_clock;

    assign READY = cycle == 0;

    wire start     = REQ && READY;
    wire reconnect = cycle == RECONNECT;

    // Reset synchroniser
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            release_first <= 1'b0;
            reset_n       <= 1'b0;
        end else begin
            release_first <= 1'b1;
            reset_n       <= release_first;
        end
    end

    // Rising-edge sequence
    // A reset leaves the sequence where E2 leaves a read, with the word line
    // falling and both pairs parked, so the selects return at its E8 and no
    // request is taken before its E10, after power-up as well.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            cycle <= AFTER_E2;
            WLEN  <= 1'b0;
            SAE   <= 1'b0;
            OLE   <= 1'b0;
            VALID <= 1'b0;
        end else begin
            if (start) begin
                cycle <= 4'd1;
                WLEN  <= 1'b1;
                VALID <= 1'b0;
            end else if (cycle != 0) begin
                cycle <= (cycle == LAST) ? 4'd0 : cycle + 4'd1;
            end

            // E1
            if (cycle == 1) begin
                SAE <= 1'b1;
                OLE <= 1'b1;
            end

            // E2
            if (cycle == 2) begin
                WLEN  <= 1'b0;
                SAE   <= 1'b0;
                OLE   <= 1'b0;
                VALID <= 1'b1;
            end
        end
    end

    // Row address, clocked at E0 only
    clock_gate address_gate (.CLK, .GATE(start), .GCLK(address_clock));

    always_ff @(posedge address_clock or negedge reset_n) begin
        if (!reset_n)
            RA <= '0;
        else
            RA <= ADDR[4:1];
    end

    // Selects, clocked at E0 and E8
    // E8: the word line falls slowly after E2, so the unselected pair goes
    // back to its clamps only once every cell is off.
    clock_gate select_gate (.CLK, .GATE(start || reconnect), .GCLK(select_clock));

    always_ff @(posedge select_clock or negedge reset_n) begin
        // Both selects low park every pair, and the multiplexer then joins
        // each clamp's sense line to its force line so no clamp loop opens.
        if (!reset_n) begin
            SEL0 <= 1'b0;
            SEL1 <= 1'b0;
        end else begin
            SEL0 <= !start || !ADDR[0];
            SEL1 <= !start || ADDR[0];
        end
    end

    // EQ release at E0 falling. EQ_N is the AND of WLEN and its falling-edge
    // copy, so it rises half a cycle after WLEN and falls with WLEN at E2.
    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n)
            wlen_fall <= 1'b0;
        else
            wlen_fall <= WLEN;
    end

    assign EQ_N = WLEN && wlen_fall;

endmodule
