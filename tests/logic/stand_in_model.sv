// ---------------------------------------------------------------------------
// stand_in_model.sv   stand-in read-path model for bench work
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// This is not the read-path model. It runs the controller unchanged and gives
// DOUT as the stored word a fixed time after OLE rises, with no analog timing
// or margin, so that the benches can be built before the model lands.
module lovtwin_model (
    input  logic       CLK, RST_N, REQ,
    input  logic [4:0] ADDR,
    output logic [3:0] DOUT,
    output logic       VALID,
    output logic [3:0] RA,
    output logic       WLEN, SEL0, SEL1, EQ_N, SAE, OLE
);

    localparam real ACCESS_NS = 0.8;

    real resistance [16][16];

    read_ctrl control (
        .CLK, .RST_N, .REQ, .ADDR, .RA, .WLEN, .SEL0, .SEL1, .EQ_N, .SAE, .OLE, .VALID
    );

    // Cell array
    task set_cell(input int row, input int column, input real ohms);
        if (row < 0 || row > 15 || column < 0 || column > 15 || !(ohms > 0.0))
            $fatal(1, "set_cell: no cell or bad value at row %0d, column %0d (%g ohms)", row, column, ohms);
        resistance[row][column] = ohms;
    endtask

    function automatic logic [3:0] stored(input logic [3:0] row, input logic odd);
        logic [3:0] word;
        int         column;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            column = 4 * bit_index + (odd ? 2 : 0);
            if (!(resistance[row][column] > 0.0))
                $fatal(1, "cell never set at row %0d, column %0d", row, column);
            if (!(resistance[row][column + 1] > 0.0))
                $fatal(1, "cell never set at row %0d, column %0d", row, column + 1);
            word[bit_index] = resistance[row][column] < resistance[row][column + 1];
        end
        return word;
    endfunction

    // Output data
    always @(posedge OLE or negedge RST_N) begin
        if (!RST_N)
            DOUT <= '0;
        else
            DOUT <= #(ACCESS_NS) stored(RA, SEL1);
    end

endmodule
