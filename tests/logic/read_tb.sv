// ---------------------------------------------------------------------------
// read_tb.sv   self-checking testbench of the read path
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module read_tb;

    localparam real HALF_NS       = 1.0;
    localparam real SAMPLE_NS     = 0.75;
    localparam real R_LOW         = 10.0e3;
    localparam real R_HIGH        = 1.0e6;
    localparam int  SHOWN         = 20;
    localparam int  PATTERNS      = 7;
    localparam int  RANDOM_CYCLES = 3000;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;
    logic       REQ   = 1'b0;
    logic [4:0] ADDR  = '0;
    logic [3:0] DOUT, RA;
    logic       VALID, WLEN, SEL0, SEL1, EQ_N, SAE, OLE;

    lovtwin_model dut (.*);

    wire ready = dut.ready;

    always #(HALF_NS) CLK = !CLK;

    // Fixed-seed generator, the same in every simulator
    logic [31:0] state = 32'h2545_f491;

    function automatic int unsigned draw(input int unsigned range);
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return state % range;
    endfunction

    // =======================================================================
    // Reference sequence
    // =======================================================================
    // Rising edges since E0 of the read in progress, and since the release
    // of RST_N up to the two of the synchroniser
    int         phase  = 0;
    logic       busy   = 1'b0;
    int         released_edges = 2;
    logic [3:0] memory [32];
    logic [3:0] ra_expected    = '0;
    logic       sel0_expected  = 1'b1;
    logic       sel1_expected  = 1'b1;
    logic       valid_expected = 1'b0;
    logic [3:0] word_expected  = '0;
    logic [3:0] word_read      = '0;
    logic       eq_expected    = 1'b0;
    logic       reading        = 1'b0;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            // after E2, both pairs parked
            busy           = 1'b1;
            phase          = 2;
            reading        = 1'b0;
            released_edges = 0;
            ra_expected    = '0;
            sel0_expected  = 1'b0;
            sel1_expected  = 1'b0;
            valid_expected = 1'b0;
        end else if (released_edges < 2) begin
            released_edges++;
        end else begin
            if (busy) begin
                phase = phase + 1;
                busy  = phase < 10;
            end

            // E0
            if (!busy && REQ) begin
                busy           = 1'b1;
                phase          = 0;
                ra_expected    = ADDR[4:1];
                sel0_expected  = !ADDR[0];
                sel1_expected  = ADDR[0];
                reading        = 1'b1;
                valid_expected = 1'b0;
                word_read      = memory[ADDR];
            end

            // E3
            if (busy && phase == 3 && reading) begin
                valid_expected = 1'b1;
                word_expected  = word_read;
            end

            // E8
            if (busy && phase == 8) begin
                sel0_expected = 1'b1;
                sel1_expected = 1'b1;
            end
        end

        // EQ released at E1 and set at E3
        eq_expected = busy && reading && (phase == 1 || phase == 2);
    end

    // SAE and OLE high from E1 falling to E2 falling
    function automatic logic sense_expected();
        return busy && reading && ((phase == 1 && !CLK) || (phase == 2 && CLK));
    endfunction

    // =======================================================================
    // Checks
    // =======================================================================
    function automatic logic ready_expected();
        return !busy || phase == 9;
    endfunction

    int failures = 0;
    int checks   = 0;
    int reads    = 0;

    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %0.3f ns  %s", $realtime, text);
    endtask

    function automatic string cycle_name();
        if (!busy)
            return "idle";
        return $sformatf("E%0d", phase);
    endfunction

    task automatic check_bit(input string name, input logic got, input logic want);
        checks++;
        if (got !== want)
            fail($sformatf("%s is %b, expected %b (after %s)", name, got, want, cycle_name()));
    endtask

    task automatic check_word(input string name, input logic [3:0] got, input logic [3:0] want);
        checks++;
        if (got !== want)
            fail($sformatf("%s is %b, expected %b (after %s)", name, got, want, cycle_name()));
    endtask

    // Every signal in the middle of each half cycle
    always @(CLK) begin
        #(SAMPLE_NS);
        check_bit("WLEN",  WLEN,  busy && phase <= 1);
        check_bit("EQ_N",  EQ_N,  eq_expected);
        check_bit("SAE",   SAE,   sense_expected());
        check_bit("OLE",   OLE,   sense_expected());
        check_bit("VALID", VALID, valid_expected);
        check_bit("SEL0",  SEL0,  sel0_expected);
        check_bit("SEL1",  SEL1,  sel1_expected);
        check_word("RA",   RA,    ra_expected);
        check_bit("READY", ready, ready_expected());
        if (valid_expected) begin
            check_word("DOUT", DOUT, word_expected);
            if (busy && phase == 3 && CLK)
                reads++;
        end
    end

    // =======================================================================
    // Stimulus
    // =======================================================================
    // Every task starts and ends just after a falling edge, so REQ and ADDR
    // set on return are taken at the next rising edge.
    task automatic step(input int cycles = 1);
        repeat (cycles) @(negedge CLK);
    endtask

    task automatic idle(input int cycles);
        REQ = 1'b0;
        step(cycles);
    endtask

    // One request, then the rest of the read, ready for a request at E10
    task automatic read_word(input logic [4:0] address);
        REQ  = 1'b1;
        ADDR = address;
        step();
        REQ  = 1'b0;
        ADDR = 5'(draw(32));
        step(9);
    endtask

    // Idle until READY, at most one reset sequence
    task automatic wait_ready();
        REQ = 1'b0;
        for (int cycle = 0; ready !== 1'b1; cycle++) begin
            if (cycle == 12) begin
                fail("READY stayed low for 12 cycles");
                break;
            end
            step();
        end
    endtask

    // Asynchronous reset a quarter cycle after a falling edge
    task automatic reset_pulse(input int cycles);
        #(HALF_NS / 4);
        RST_N = 1'b0;
        repeat (2 * cycles) @(CLK);
        #(HALF_NS / 4);
        RST_N = 1'b1;
        step();
    endtask

    // Array patterns
    function automatic logic [3:0] pattern_word(input int pattern, input int word);
        case (pattern)
            0:       return 4'b0000;
            1:       return 4'b1111;
            2:       return ((word ^ (word >> 1)) & 1) != 0 ? 4'b1010 : 4'b0101;
            3:       return ((word ^ (word >> 1)) & 1) != 0 ? 4'b0101 : 4'b1010;
            4:       return 4'(word) ^ {4{word[4]}};
            5:       return ~(4'(word) ^ {4{word[4]}});
            default: return 4'(draw(16));
        endcase
    endfunction

    task automatic load_pattern(input int pattern);
        int true_column;
        for (int word = 0; word < 32; word++) begin
            memory[word] = pattern_word(pattern, word);
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                true_column = 4 * bit_index + 2 * (word & 1);
                dut.set_cell(word >> 1, true_column,     memory[word][bit_index] ? R_LOW : R_HIGH);
                dut.set_cell(word >> 1, true_column + 1, memory[word][bit_index] ? R_HIGH : R_LOW);
            end
        end
    endtask

    // =======================================================================
    // Tests
    // =======================================================================
    initial begin
        load_pattern(2);
        #(HALF_NS / 4);
        RST_N = 1'b0;
        step(3);
        #(HALF_NS / 4);
        RST_N = 1'b1;
        step();
        wait_ready();

        // Every address in every pattern, back to back
        for (int pattern = 0; pattern < PATTERNS; pattern++) begin
            load_pattern(pattern);
            for (int word = 0; word < 32; word++)
                read_word(5'(word));
            idle(3);
        end

        // Every address with idle cycles between reads
        load_pattern(4);
        for (int word = 31; word >= 0; word--) begin
            read_word(5'(word));
            idle(1 + draw(4));
        end

        // REQ held high, ADDR changing every cycle
        load_pattern(6);
        REQ = 1'b1;
        repeat (200) begin
            ADDR = 5'(draw(32));
            step();
        end
        idle(12);

        // REQ at every cycle of a read is ignored
        for (int cycle = 1; cycle < 10; cycle++) begin
            REQ  = 1'b1;
            ADDR = 5'(cycle);
            step();
            REQ = 1'b0;
            step(cycle - 1);
            REQ  = 1'b1;
            ADDR = ~5'(cycle);
            step();
            REQ = 1'b0;
            step(9 - cycle);
            idle(1);
        end

        // Reset in each half cycle of a read, then a read to recover
        for (int half = 1; half <= 20; half++) begin
            REQ  = 1'b1;
            ADDR = 5'(31 - half);
            @(posedge CLK);
            #(HALF_NS / 4);
            REQ = 1'b0;
            if (half > 1) begin
                repeat (half - 1) @(CLK);
                #(HALF_NS / 4);
            end
            RST_N = 1'b0;
            repeat (4) @(CLK);
            #(HALF_NS / 4);
            RST_N = 1'b1;
            step();
            wait_ready();
            read_word(5'(half));
            idle(1);
        end

        // Reset while idle with VALID high
        read_word(5'd31);
        idle(2);
        reset_pulse(2);
        idle(2);

        // =====================================================================
        // READY and the reset sequence
        // =====================================================================
        // A request during a read is refused while READY is low, and the
        // read runs on to its own data
        load_pattern(5);
        wait_ready();
        REQ  = 1'b1;
        ADDR = 5'd7;
        step();
        ADDR = 5'd24;
        for (int edge_index = 1; edge_index <= 9; edge_index++) begin
            check_bit($sformatf("READY at E%0d under a request", edge_index), ready, 1'b0);
            step();
        end
        REQ = 1'b0;
        check_bit("READY at E10 after refused requests", ready, 1'b1);
        check_bit("VALID after refused requests", VALID, 1'b1);
        check_word("RA after refused requests", RA, 4'd3);
        check_word("DOUT after refused requests", DOUT, memory[7]);
        step(3);
        check_word("RA three cycles later", RA, 4'd3);
        check_bit("VALID three cycles later", VALID, 1'b1);

        // Reset at E1 of a read of an even word
        load_pattern(2);
        wait_ready();
        REQ  = 1'b1;
        ADDR = 5'd10;
        step();
        REQ = 1'b0;
        @(negedge CLK);
        #(HALF_NS / 4);
        check_bit("SAE at E1 falling", SAE, 1'b1);
        RST_N = 1'b0;
        #(HALF_NS / 4);
        check_bit("WLEN at the reset", WLEN, 1'b0);
        check_bit("SAE at the reset", SAE, 1'b0);
        check_bit("OLE at the reset", OLE, 1'b0);
        check_bit("EQ_N at the reset", EQ_N, 1'b0);
        check_bit("SEL0 at the reset", SEL0, 1'b0);
        check_bit("SEL1 at the reset", SEL1, 1'b0);
        check_bit("VALID at the reset", VALID, 1'b0);
        check_bit("READY at the reset", ready, 1'b0);
        check_word("RA at the reset", RA, 4'd0);
        repeat (3) @(negedge CLK);
        #(HALF_NS / 4);
        RST_N = 1'b1;

        // The sequence takes two edges to leave reset, then runs from E3.
        // The odd word is requested at the first edge after the release,
        // which is refused, and at E10, the first edge that READY allows.
        REQ  = 1'b1;
        ADDR = 5'd11;
        for (int edge_index = 1; edge_index <= 10; edge_index++) begin
            check_bit($sformatf("READY before edge %0d after release", edge_index), ready, edge_index == 10);
            @(posedge CLK);
            #(SAMPLE_NS);
            REQ = edge_index == 9;
            check_bit($sformatf("WLEN after edge %0d", edge_index), WLEN, edge_index == 10);
            check_bit($sformatf("SEL0 after edge %0d", edge_index), SEL0, edge_index == 8 || edge_index == 9);
            check_bit($sformatf("SEL1 after edge %0d", edge_index), SEL1, edge_index >= 8);
            check_word($sformatf("RA after edge %0d", edge_index), RA, (edge_index == 10) ? 4'd5 : 4'd0);
        end
        REQ = 1'b0;

        // READY from E9 of that read until the next request
        for (int edge_index = 1; edge_index <= 14; edge_index++) begin
            @(posedge CLK);
            #(SAMPLE_NS);
            check_bit($sformatf("READY after E%0d", edge_index), ready, edge_index >= 9);
        end
        check_bit("VALID after the read", VALID, 1'b1);
        check_word("DOUT after the reset sequence", DOUT, memory[11]);
        @(negedge CLK);
        REQ  = 1'b1;
        ADDR = 5'd12;
        step();
        REQ = 1'b0;
        check_bit("READY once a request is taken", ready, 1'b0);
        check_word("RA once a request is taken", RA, 4'd6);
        step(9);

        // Random requests and resets on a random pattern
        load_pattern(6);
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            REQ  = draw(3) != 0;
            ADDR = 5'(draw(32));
            if (draw(300) == 0) begin
                if (draw(2) != 0)
                    @(posedge CLK);
                reset_pulse(1 + draw(3));
            end else begin
                step();
            end
        end
        idle(12);

        if (reads < 32 * PATTERNS + 32)
            fail($sformatf("only %0d reads returned data", reads));
        $display("RESULT read_tb failures %0d checks %0d reads %0d", failures, checks, reads);
        $finish;
    end

    // Watchdog
    initial begin
        #(100us);
        $display("read_tb stopped by its watchdog at %0.3f ns", $realtime);
        $fatal(1, "read_tb did not finish");
    end

endmodule
