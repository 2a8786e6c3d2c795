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
    output logic       VALID
);

    // cycle of the read: 0 is idle, 1 to 9 follow E0
    localparam logic [3:0] LAST      = 4'd9;
    localparam logic [3:0] RECONNECT = 4'd8;

    logic [3:0] cycle;
    logic       wlen_fall;

    wire start = REQ && cycle == 0;

    // Rising-edge sequence
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            cycle <= '0;
            RA    <= '0;
            WLEN  <= 1'b0;
            SEL0  <= 1'b1;
            SEL1  <= 1'b1;
            SAE   <= 1'b0;
            OLE   <= 1'b0;
            VALID <= 1'b0;
        end else begin
            if (start) begin
                cycle <= 4'd1;
                RA    <= ADDR[4:1];
                WLEN  <= 1'b1;
                SEL0  <= !ADDR[0];
                SEL1  <= ADDR[0];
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

            // E8: the word line falls slowly after E2, so the unselected
            // pair goes back to its clamps only once every cell is off.
            if (cycle == RECONNECT) begin
                SEL0 <= 1'b1;
                SEL1 <= 1'b1;
            end
        end
    end

    // EQ release at E0 falling. EQ_N is the AND of WLEN and its falling-edge
    // copy, so it rises half a cycle after WLEN and falls with WLEN at E2.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            wlen_fall <= 1'b0;
        else
            wlen_fall <= WLEN;
    end

    assign EQ_N = WLEN && wlen_fall;

endmodule
