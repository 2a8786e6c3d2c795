// ---------------------------------------------------------------------------
// lovtwin_model_tb.sv   model reads, access time and margin sweep
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module lovtwin_model_tb;

    logic       CLK, RST_N, REQ;
    logic [4:0] ADDR;
    logic [3:0] DOUT, RA;
    logic       VALID, WLEN, SEL0, SEL1, EQ_N, SAE, OLE;

    lovtwin_model dut (.*);

    // 500 MHz, rising edges on odd nanoseconds
    initial begin
        CLK = 1'b0;
        forever #1 CLK = !CLK;
    end

    // Sequencer outputs known once reset is released. The reduction stands
    // in for $isunknown, which Icarus gets wrong on a concatenation.
    always @(negedge CLK)
        if (RST_N === 1'b1 && (^{RA, WLEN, SEL0, SEL1, EQ_N, SAE, OLE, VALID}) === 1'bx)
            $fatal(1, "lovtwin_model_tb: a sequencer output is unknown at %t", $realtime);

    // ----- Access time -------------------------------------------------------
    // E0 of the read in flight, and the worst DOUT edge after it. A bit that
    // leaves or enters an unknown value is no edge.
    real        read_start, access_worst;
    logic [3:0] dout_before;

    always @(DOUT) begin
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (!$isunknown(dout_before[bit_index]) && !$isunknown(DOUT[bit_index])
                    && dout_before[bit_index] != DOUT[bit_index]
                    && $realtime - read_start > access_worst)
                access_worst = $realtime - read_start;
        dout_before = DOUT;
    end

    // ----- Array patterns ----------------------------------------------------
    // Checkerboard: a cell is low resistance where row + column is even, so
    // every bit of a word in an even row is 1. Inverted, the odd rows hold 1.
    real r_low, r_high;

    task automatic write_pattern(input bit inverse);
        int row, column;
        for (int index = 0; index < 256; index++) begin
            /*verilator unroll_disable*/
            row    = index / 16;
            column = index % 16;
            dut.set_cell(row, column, (((row + column) % 2 == 0) != inverse) ? r_low : r_high);
        end
    endtask

    function automatic logic [3:0] expected(input int word, input bit inverse);
        return (((word >> 1) % 2 == 0) != inverse) ? 4'hF : 4'h0;
    endfunction

    // ----- Read --------------------------------------------------------------
    int words_ok;

    task automatic read_word(input int word, input bit inverse);
        @(negedge CLK);

        // A request is taken only with READY high, which a reset holds low
        // for ten cycles
        for (int cycle = 0; dut.ready !== 1'b1; cycle++) begin
            if (cycle == 12)
                $fatal(1, "lovtwin_model_tb: READY stayed low for 12 cycles at %t", $realtime);
            @(negedge CLK);
        end

        REQ  = 1'b1;
        ADDR = 5'(word);
        @(posedge CLK);
        read_start = $realtime;
        @(negedge CLK);
        REQ = 1'b0;
        @(posedge VALID);
        if (DOUT === expected(word, inverse))
            words_ok++;
        else
            $display("model read word %0d pattern %0d: DOUT %b, expected %b", word, inverse, DOUT,
                     expected(word, inverse));

        // READY again at E10
        repeat (7) @(posedge CLK);
    endtask

    // Words 4g, 4g+2, 4g+1 and 4g+3 alternate rows, so every read returns
    // the inverse of the one before and every DOUT bit toggles.
    task automatic read_all(input bit inverse);
        for (int index = 0; index < 32; index++) begin
            /*verilator unroll_disable*/
            read_word(4 * (index / 4) + ((index % 4 == 1) ? 2 : (index % 4 == 2) ? 1 : index % 4), inverse);
        end
    endtask

    // ----- Run ---------------------------------------------------------------
    initial begin
        real        margin_ua, time_s;
        int         word, bit_index, data;
        logic [3:0] background;

        RST_N        = 1'b0;
        REQ          = 1'b0;
        ADDR         = '0;
        words_ok     = 0;
        read_start   = 0.0;
        access_worst = -1.0;
        repeat (3) @(posedge CLK);
        RST_N = 1'b1;

        if (!$test$plusargs("sweep_only")) begin
            if (!$value$plusargs("r_low=%f", r_low) || !$value$plusargs("r_high=%f", r_high))
                $fatal(1, "lovtwin_model_tb: give the cell resistances as +r_low=OHMS +r_high=OHMS");
            write_pattern(1'b0);
            read_all(1'b0);
            write_pattern(1'b1);
            read_all(1'b1);
            $display("words_ok = %0d", words_ok);
            if (access_worst < 0.0)
                $fatal(1, "lovtwin_model_tb: no DOUT edge to time");
            $display("access_ns = %.4f", access_worst);
        end

        dut.sweep_margin(margin_ua, word, bit_index, data, background, time_s);
        $display("margin_ua = %.4f", margin_ua);
        $display("worst margin at word %0d bit %0d read as %0d, background %b, drift time %.3g s",
                 word, bit_index, data, background, time_s);
        $finish;
    end

endmodule
