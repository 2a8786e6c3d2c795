// ---------------------------------------------------------------------------
// reset_tb.sv   unknown-output test of the controller and model
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// Icarus only. Verilator has two-state variables and would hide an x.
module reset_tb;

    localparam real HALF_NS   = 1.0;
    localparam real SAMPLE_NS = 0.75;

    // Power-up: reset, request and address all unknown
    logic       CLK      = 1'b0;
    logic       clock_on = 1'b0;
    logic       RST_N    = 1'bx;
    logic       REQ      = 1'bx;
    logic [4:0] ADDR     = 'x;

    logic [3:0] ctrl_ra;
    logic       ctrl_wlen, ctrl_sel0, ctrl_sel1, ctrl_eq_n, ctrl_sae, ctrl_ole, ctrl_valid, ctrl_ready;
    logic [3:0] DOUT, RA;
    logic       VALID, WLEN, SEL0, SEL1, EQ_N, SAE, OLE;

    read_ctrl control (
        .CLK, .RST_N, .REQ, .ADDR,
        .RA(ctrl_ra), .WLEN(ctrl_wlen), .SEL0(ctrl_sel0), .SEL1(ctrl_sel1),
        .EQ_N(ctrl_eq_n), .SAE(ctrl_sae), .OLE(ctrl_ole), .VALID(ctrl_valid), .READY(ctrl_ready)
    );

    lovtwin_model dut (.*);

    always #(HALF_NS) if (clock_on) CLK = !CLK;

    // =======================================================================
    // Checks
    // =======================================================================
    int failures = 0;
    int checks   = 0;
    logic armed  = 1'b0;
    logic read_closed = 1'b0;

    // DOUT comes from the kit D latch, which reset leaves alone, so it is
    // held from the last read and undefined until the first read closes.
    always @(posedge VALID)
        read_closed = 1'b1;

    task automatic known(input string name, input logic [3:0] value);
        checks++;
        if ((^value) === 1'bx) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0.3f ns  %s is %b after reset", $realtime, name, value);
        end
    endtask

    task automatic check_all;
        known("read_ctrl RA",    ctrl_ra);
        known("read_ctrl WLEN",  {3'b0, ctrl_wlen});
        known("read_ctrl SEL0",  {3'b0, ctrl_sel0});
        known("read_ctrl SEL1",  {3'b0, ctrl_sel1});
        known("read_ctrl EQ_N",  {3'b0, ctrl_eq_n});
        known("read_ctrl SAE",   {3'b0, ctrl_sae});
        known("read_ctrl OLE",   {3'b0, ctrl_ole});
        known("read_ctrl VALID", {3'b0, ctrl_valid});
        known("read_ctrl READY", {3'b0, ctrl_ready});
        if (read_closed)
            known("model DOUT",  DOUT);
        known("model VALID",     {3'b0, VALID});
        known("model RA",        RA);
        known("model WLEN",      {3'b0, WLEN});
        known("model SEL0",      {3'b0, SEL0});
        known("model SEL1",      {3'b0, SEL1});
        known("model EQ_N",      {3'b0, EQ_N});
        known("model SAE",       {3'b0, SAE});
        known("model OLE",       {3'b0, OLE});
        known("model READY",     {3'b0, dut.ready});
    endtask

    always @(CLK) begin
        #(SAMPLE_NS);
        if (armed)
            check_all();
    end

    task automatic step(input int cycles = 1);
        repeat (cycles) @(negedge CLK);
    endtask

    // =======================================================================
    // Test
    // =======================================================================
    initial begin
        for (int word = 0; word < 32; word++)
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                dut.set_cell(word >> 1, 4 * bit_index + 2 * (word & 1),     bit_index == (word & 3) ? 10.0e3 : 1.0e6);
                dut.set_cell(word >> 1, 4 * bit_index + 2 * (word & 1) + 1, bit_index == (word & 3) ? 1.0e6 : 10.0e3);
            end

        // Reset with the clock stopped
        #(HALF_NS / 2);
        RST_N = 1'b0;
        #(HALF_NS);
        check_all();
        armed = 1'b1;

        // Clock running under reset, then released with ADDR unknown, until
        // READY ends the reset sequence
        clock_on = 1'b1;
        step(4);
        REQ = 1'b0;
        #(HALF_NS / 4);
        RST_N = 1'b1;
        step(12);

        // One read, then reset in the middle of the next
        REQ  = 1'b1;
        ADDR = 5'd9;
        step();
        REQ  = 1'b0;
        ADDR = 'x;
        step(12);
        REQ  = 1'b1;
        ADDR = 5'd22;
        step(3);
        REQ = 1'bx;
        #(HALF_NS / 4);
        RST_N = 1'b0;
        step(2);
        REQ = 1'b0;
        #(HALF_NS / 4);
        RST_N = 1'b1;
        step(12);

        if (checks < 18 * 80) begin
            failures++;
            $display("FAIL only %0d checks were made", checks);
        end
        $display("RESULT reset_tb failures %0d checks %0d", failures, checks);
        $finish;
    end

endmodule
