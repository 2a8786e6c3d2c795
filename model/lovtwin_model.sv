// ---------------------------------------------------------------------------
// lovtwin_model.sv   real-number model of the Lovtwin read path
// ---------------------------------------------------------------------------
//
// ----- Equations -----------------------------------------------------------
// Bit line b, with row r on its word line, held at the clamp voltage:
//
//   I(b)    = s(t) Vclamp / (R(r,b) + R_access + 2 (r + 1) R_wire)
//           + sum over rows k other than r of Vclamp / (R(k,b) + R_off)
//   s(t)    = 1 - exp(-(t - t_wl) / tau_clamp)
//
// The clamp hands the selected cell's current to the preamplifier with the
// time constant tau_clamp after the word line, and the leakage of the
// unselected cells is steady. The clamp senses the line at the array edge,
// so the wire to the cell (R_wire a segment, on the bit and the source
// line) stays in series with the cell. The T clamp of a channel sums every T
// line whose multiplexer pair is on, and the C clamp likewise.
//
//   dI      = I(T) - I(C)
//   Vin     = R_pre (dI - I_pre), limited to +-V_swing
//   I_pre   = I_os - V_latch / R_pre
//
// I_os is the whole channel's offset, so the preamplifier keeps the part of
// it that the latch's own offset V_latch leaves. EQ_N low at SAE gives
// Vin = 0. The latch decides Vin - V_latch > 0 when the buffered SAE rises,
// and Q moves after
//
//   t_dec   = t_q + tau ln(V_swing / |Vin - V_latch|), or t_q from V_swing up,
//
// with t_q the decision time of a rising or a falling Q at the swing of an
// array read. A decision still pending when SAE falls is lost, and the SR
// latch keeps the last one. The kit D latch is open while the buffered OLE
// is high, and DOUT follows it t_dout later, for a rising or a falling edge.
//
// ----- Read margin ---------------------------------------------------------
// The margin of a pair read as 1 (sign +1) or 0 (sign -1) is the current
// difference at the sense node at SAE, less the systematic offset and the
// offset allowance, in uA:
//
//   M       = sign (dI(t_sae) - I_os) - I_allow
//
// The channel deck runs without mismatch, so I_os is systematic only.
// I_allow stands in for mismatch. It is the specification's limit on the
// 3-sigma input-referred offset (4 uA in the offset row), not a measured
// sigma. The sweep takes every pair of the array as the one read, in both
// data states, under every background (every other word holding the same
// 4-bit value) and under drift of every high-resistance cell, R(t) = R0
// (t / 1 s)^0.1, from 1 s to ten years. A pair keeps its own two
// resistances, and the data decides which of its cells holds the lower one.
// The time from the word line to SAE is one and a half clock periods plus
// t_sae less t_wl, with the period taken from CLK, since SAE launches on
// the falling edge after E1.
//
// ----- Parameters ----------------------------------------------------------
// The +params file holds one name and value a line, in SI units, with '#'
// starting a comment. The decks are those of bench/model, run by
// scripts/model_bench.py at the same corner. The table below lists them.
//
//   name                 symbol      meaning                                 source
//   vclamp_v             Vclamp      bit line of the low cell in a read      channel.sp
//   clamp_tau_s          tau_clamp   word line to 63% of the T diode's step  channel.sp
//   r_access_ohm         R_access    access device on, low cell              channel.sp
//   r_off_ohm            R_off       access device, word line off            channel.sp
//   r_wire_ohm           R_wire      one wire segment                        array generator
//   preamp_gain_ohm      R_pre       latch input at SAE per current          channel.sp
//   preamp_swing_v       V_swing     latch input at SAE, array read          channel.sp
//   channel_offset_a     I_os        flip point of the channel               channel.sp
//   latch_offset_v       V_latch     latch offset, from the decision fit     latch.sp
//   latch_rise_s         t_q         Q rising at V_swing, SAE to Q           latch.sp
//   latch_fall_s         t_q         Q falling at V_swing, SAE to Q          latch.sp
//   latch_tau_s          tau         regeneration, from 5 mV and V_swing     latch.sp
//   wordline_delay_s     t_wl        CLK to the far word line, word 31       control.sp
//   sae_delay_s          t_sae       CLK falling to the buffered SAE         control.sp
//   ole_delay_s          t_ole       CLK falling to the buffered OLE         control.sp
//   dout_rise_s          t_dout      channel Q to DOUT rising, path load     channel.sp
//   dout_fall_s          t_dout      channel Q to DOUT falling, path load    channel.sp
//   offset_allowance_a   I_allow     3-sigma offset limit                    limits file
//
// Delays run between 50% points. The clamp, preamplifier, latch, D latch and
// DOUT buffer are the drawn sense channel's, extracted, where the
// configuration lists a layout.
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// WLEN feeds the controller's falling-edge register and the word-line delay
// below, which lint takes for a second, asynchronous flip-flop.
/* verilator lint_off SYNCASYNCNET */
module lovtwin_model (
    input  logic       CLK, RST_N, REQ,
    input  logic [4:0] ADDR,
    output logic [3:0] DOUT,
    output logic       VALID,
    output logic [3:0] RA,
    output logic       WLEN, SEL0, SEL1, EQ_N, SAE, OLE
);
/* verilator lint_on SYNCASYNCNET */

    localparam int  ROWS       = 16;
    localparam int  COLUMNS    = 16;
    localparam int  BITS       = 4;
    localparam int  PARAMETERS = 18;

    // Drift sweep, ten log steps from 1 s to ten years
    localparam real DRIFT_EXPONENT = 0.1;
    localparam real DRIFT_START_S  = 1.0;
    localparam real DRIFT_END_S    = 3.15576e8;
    localparam int  DRIFT_STEPS    = 10;

    // ----- Controller --------------------------------------------------------
    // READY is no port of the model, and the testbenches read it here
    /* verilator lint_off UNUSEDSIGNAL */
    logic ready;
    /* verilator lint_on UNUSEDSIGNAL */

    read_ctrl controller (
        .CLK   (CLK),
        .RST_N (RST_N),
        .REQ   (REQ),
        .ADDR  (ADDR),
        .RA    (RA),
        .WLEN  (WLEN),
        .SEL0  (SEL0),
        .SEL1  (SEL1),
        .EQ_N  (EQ_N),
        .SAE   (SAE),
        .OLE   (OLE),
        .VALID (VALID),
        .READY (ready)
    );

    // ----- Parameters --------------------------------------------------------
    string parameter_names [PARAMETERS] = '{
        "vclamp_v", "clamp_tau_s", "r_access_ohm", "r_off_ohm", "r_wire_ohm",
        "preamp_gain_ohm", "preamp_swing_v", "channel_offset_a", "latch_offset_v",
        "latch_rise_s", "latch_fall_s", "latch_tau_s", "wordline_delay_s", "sae_delay_s",
        "ole_delay_s", "dout_rise_s", "dout_fall_s", "offset_allowance_a"
    };
    real parameter_values [PARAMETERS];
    bit  parameter_given  [PARAMETERS];

    real vclamp_v, clamp_tau_s, r_access_ohm, r_off_ohm, r_wire_ohm;
    real preamp_gain_ohm, preamp_swing_v, channel_offset_a, latch_offset_v;
    real latch_rise_s, latch_fall_s, latch_tau_s, offset_allowance_a;

    // delays in ns, the time unit
    real wordline_delay = 0.0;
    real sae_delay      = 0.0;
    real ole_delay      = 0.0;
    real dout_rise      = 0.0;
    real dout_fall      = 0.0;

    // ----- Cells -------------------------------------------------------------
    real cell_ohms  [ROWS][COLUMNS];
    bit  cell_given [ROWS][COLUMNS];
    bit  cell_by_task [ROWS][COLUMNS];

    // ----- Text input --------------------------------------------------------
    // Words of the last line split, beyond the first MAX_WORDS only counted
    localparam int MAX_WORDS = COLUMNS + 1;
    string words [MAX_WORDS];
    int    word_count;

    function automatic bit is_space(input byte character);
        // space, tab, line feed, carriage return
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    // Words of a line up to its comment
    task automatic split_words(input string text);
        int first, position;
        word_count = 0;
        position   = 0;
        while (position < text.len() && text[position] != "#") begin
            if (is_space(text[position])) begin
                position++;
                continue;
            end
            first = position;
            while (position < text.len() && !is_space(text[position]) && text[position] != "#")
                position++;
            if (word_count < MAX_WORDS)
                words[word_count] = text.substr(first, position - 1);
            word_count++;
        end
    endtask

    // The number and any text after it are scanned apart, since the two
    // simulators count an empty %s differently
    task automatic to_real(input string word, output real value, output bit ok);
        string rest;
        rest  = "";
        value = 0.0;
        ok    = word.len() > 0 && $sscanf(word, "%f", value) == 1;
        if ($sscanf(word, "%f%s", value, rest) == 2 && rest.len() > 0)
            ok = 1'b0;
    endtask

    // ----- Parameter file ----------------------------------------------------
    task automatic read_parameters(input string file);
        int    handle, index;
        string line;
        real   value;
        bit    ok;

        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "lovtwin_model: can't open the parameter file %s", file);
        while ($fgets(line, handle) > 0) begin
            split_words(line);
            if (word_count == 0)
                continue;
            ok = 1'b0;
            if (word_count == 2)
                to_real(words[1], value, ok);
            if (!ok)
                $fatal(1, "lovtwin_model: parameter %s is garbled in %s: %s", words[0], file, line);
            index = -1;
            for (int slot = 0; slot < PARAMETERS; slot++) begin
                /*verilator unroll_disable*/
                if (parameter_names[slot] == words[0])
                    index = slot;
            end
            if (index < 0)
                $fatal(1, "lovtwin_model: %s holds the unknown parameter %s", file, words[0]);
            parameter_values[index] = value;
            parameter_given[index]  = 1'b1;
        end
        $fclose(handle);

        for (int slot = 0; slot < PARAMETERS; slot++) begin
            /*verilator unroll_disable*/
            if (!parameter_given[slot])
                $fatal(1, "lovtwin_model: parameter %s is missing from %s", parameter_names[slot], file);
        end

        vclamp_v           = parameter_values[0];
        clamp_tau_s        = parameter_values[1];
        r_access_ohm       = parameter_values[2];
        r_off_ohm          = parameter_values[3];
        r_wire_ohm         = parameter_values[4];
        preamp_gain_ohm    = parameter_values[5];
        preamp_swing_v     = parameter_values[6];
        channel_offset_a   = parameter_values[7];
        latch_offset_v     = parameter_values[8];
        latch_rise_s       = parameter_values[9];
        latch_fall_s       = parameter_values[10];
        latch_tau_s        = parameter_values[11];
        wordline_delay     = parameter_values[12] * 1.0e9;
        sae_delay          = parameter_values[13] * 1.0e9;
        ole_delay          = parameter_values[14] * 1.0e9;
        dout_rise          = parameter_values[15] * 1.0e9;
        dout_fall          = parameter_values[16] * 1.0e9;
        offset_allowance_a = parameter_values[17];

        // Values the equations divide by or take the logarithm of
        if (!(clamp_tau_s > 0.0))     $fatal(1, "lovtwin_model: parameter clamp_tau_s must be positive");
        if (!(r_off_ohm > 0.0))       $fatal(1, "lovtwin_model: parameter r_off_ohm must be positive");
        if (!(preamp_gain_ohm > 0.0)) $fatal(1, "lovtwin_model: parameter preamp_gain_ohm must be positive");
        if (!(preamp_swing_v > 0.0))  $fatal(1, "lovtwin_model: parameter preamp_swing_v must be positive");
        if (!(latch_tau_s > 0.0))     $fatal(1, "lovtwin_model: parameter latch_tau_s must be positive");
    endtask

    // ----- Cell file ---------------------------------------------------------
    task automatic read_cells(input string file);
        int    handle, row;
        string line;
        real   value;
        bit    ok;

        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "lovtwin_model: can't open the cell file %s", file);
        row = 0;
        while ($fgets(line, handle) > 0) begin
            split_words(line);
            if (word_count == 0)
                continue;
            if (row >= ROWS)
                $fatal(1, "lovtwin_model: %s holds more than %0d rows", file, ROWS);
            for (int column = 0; column < COLUMNS; column++) begin
                /*verilator unroll_disable*/
                if (column >= word_count)
                    $fatal(1, "lovtwin_model: %s: row %0d, column %0d is missing", file, row, column);
                to_real(words[column], value, ok);
                if (!ok || !(value > 0.0 && value < 1.0e30))
                    $fatal(1, "lovtwin_model: %s: row %0d, column %0d is no resistance: '%s'", file,
                           row, column, words[column]);
                if (!cell_by_task[row][column]) begin
                    cell_ohms[row][column]  = value;
                    cell_given[row][column] = 1'b1;
                end
            end
            if (word_count > COLUMNS)
                $fatal(1, "lovtwin_model: %s: row %0d holds more than %0d values", file, row, COLUMNS);
            row++;
        end
        $fclose(handle);
        if (row < ROWS)
            $fatal(1, "lovtwin_model: %s: row %0d, column 0 is missing", file, row);
    endtask

    // ----- Loading ------------------------------------------------------------
    // The files are read at time 0. A cell that a bench sets keeps its value
    // whether the bench comes first or not.
    initial begin : load
        string file;
        if (!$value$plusargs("params=%s", file))
            $fatal(1, "lovtwin_model: no parameter file, give +params=FILE");
        read_parameters(file);
        if ($value$plusargs("cells=%s", file))
            read_cells(file);
    end

    task automatic set_cell(input int row, input int column, input real ohms);
        if (row < 0 || row >= ROWS || column < 0 || column >= COLUMNS)
            $fatal(1, "lovtwin_model: set_cell: no cell at row %0d, column %0d", row, column);
        if (!(ohms > 0.0 && ohms < 1.0e30))
            $fatal(1, "lovtwin_model: set_cell: row %0d, column %0d is no resistance: %g", row,
                   column, ohms);
        cell_ohms[row][column]    = ohms;
        cell_given[row][column]   = 1'b1;
        cell_by_task[row][column] = 1'b1;
    endtask

    task automatic check_cells;
        for (int index = 0; index < ROWS * COLUMNS; index++) begin
            /*verilator unroll_disable*/
            if (!cell_given[index / COLUMNS][index % COLUMNS])
                $fatal(1, "lovtwin_model: the cell at row %0d, column %0d was never set", index / COLUMNS,
                       index % COLUMNS);
        end
    endtask

    // ----- Shared equations --------------------------------------------------
    // The read and the margin sweep both go through these functions.

    function automatic real cell_current(input real ohms, input int row, input int selected,
                                         input real settled);
        if (row == selected)
            return settled * vclamp_v / (ohms + r_access_ohm + 2.0 * (row + 1) * r_wire_ohm);
        return vclamp_v / (ohms + r_off_ohm);
    endfunction

    function automatic real settled_share(input real elapsed_s);
        return (elapsed_s > 0.0) ? 1.0 - $exp(-elapsed_s / clamp_tau_s) : 0.0;
    endfunction

    function automatic real latch_input(input real difference);
        real volts;
        volts = preamp_gain_ohm * (difference - (channel_offset_a - latch_offset_v / preamp_gain_ohm));
        if (volts > preamp_swing_v)
            volts = preamp_swing_v;
        if (volts < -preamp_swing_v)
            volts = -preamp_swing_v;
        return volts;
    endfunction

    function automatic real decision_time_s(input real volts);
        real left, start;
        left  = volts - latch_offset_v;
        start = (left > 0.0) ? latch_rise_s : latch_fall_s;
        if (left < 0.0)
            left = -left;
        return (left >= preamp_swing_v) ? start : start + latch_tau_s * $ln(preamp_swing_v / left);
    endfunction

    function automatic real margin_a(input real difference, input bit data);
        return (data ? 1.0 : -1.0) * (difference - channel_offset_a) - offset_allowance_a;
    endfunction

    // ----- Clock period ------------------------------------------------------
    // The sweep needs the time from the word line to SAE, at E1 falling
    int  clock_edges;
    real clock_edge, clock_period;

    always @(posedge CLK) begin
        if (clock_edges > 0)
            clock_period <= $realtime - clock_edge;
        clock_edge  <= $realtime;
        clock_edges <= clock_edges + 1;
    end

    // ----- Buffered controls -------------------------------------------------
    logic wordline_up, sense_enable, output_open;
    real  wordline_rise;

    // Delays come from the parameter file at run time, which lint can't see
    /* verilator lint_off ZERODLY */
    always @(WLEN) wordline_up  <= #(wordline_delay) WLEN;
    always @(SAE)  sense_enable <= #(sae_delay) SAE;
    always @(OLE)  output_open  <= #(ole_delay) OLE;
    /* verilator lint_on ZERODLY */

    always @(posedge wordline_up) begin
        check_cells();
        wordline_rise <= $realtime;
    end

    // ----- Sense channels ----------------------------------------------------
    logic [BITS-1:0] latch_q;

    // T minus C current of one channel, over the pairs whose multiplexer is on
    function automatic real channel_difference(input int channel);
        int  selected, true_column;
        real share, difference;
        selected   = (wordline_up === 1'b1) ? int'(RA) : -1;
        share      = settled_share(($realtime - wordline_rise) * 1.0e-9);
        difference = 0.0;
        for (int pair = 0; pair < 2; pair++) begin
            if ((pair == 0) ? SEL0 !== 1'b1 : SEL1 !== 1'b1)
                continue;
            true_column = 4 * channel + 2 * pair;
            for (int row = 0; row < ROWS; row++) begin
                /*verilator unroll_disable*/
                difference += cell_current(cell_ohms[row][true_column], row, selected, share)
                            - cell_current(cell_ohms[row][true_column + 1], row, selected, share);
            end
        end
        return difference;
    endfunction

    // A decision with nothing left to resolve never ends, and Q goes unknown
    task automatic decide(input int channel, inout logic q);
        real volts;
        volts = (EQ_N === 1'b1) ? latch_input(channel_difference(channel)) : 0.0;
        if (volts == latch_offset_v) begin
            q = 1'bx;
            return;
        end
        /* verilator lint_off ZERODLY */
        #(decision_time_s(volts) * 1.0e9);
        /* verilator lint_on ZERODLY */
        if (sense_enable === 1'b1)
            q = volts > latch_offset_v;
    endtask

    for (genvar channel = 0; channel < BITS; channel++) begin : channels
        logic q;
        always @(posedge sense_enable) decide(channel, q);
        assign latch_q[channel] = q;
    end

    // ----- D latch and DOUT buffer -------------------------------------------
    logic [BITS-1:0] held;

    always_latch
        if (output_open === 1'b1)
            held = latch_q;

    for (genvar channel = 0; channel < BITS; channel++) begin : outputs
        /* verilator lint_off ZERODLY */
        always @(held[channel])
            DOUT[channel] <= #(held[channel] === 1'b1 ? dout_rise : dout_fall) held[channel];
        /* verilator lint_on ZERODLY */
    end

    // ----- Margin sweep ------------------------------------------------------
    // The unselected pairs' leakage is summed once for each value of their
    // bit, since a background only decides where each pair's low cell sits.
    task automatic sweep_margin(output real worst_ua, output int worst_word, output int worst_bit,
                                output int worst_data, output logic [3:0] worst_background,
                                output real worst_time_s);
        int  row, true_column;
        real time_s, drift, share, difference, margin, step_worst;
        real low [ROWS];
        real high [ROWS];
        real selected_difference [2];
        real leakage_difference [2];

        check_cells();
        if (clock_edges < 2)
            $fatal(1, "lovtwin_model: sweep_margin needs two CLK edges first, for the time to SAE");
        share = settled_share((1.5 * clock_period + sae_delay - wordline_delay) * 1.0e-9);

        worst_ua         = 1.0e30;
        worst_word       = -1;
        worst_bit        = -1;
        worst_data       = -1;
        worst_background = 'x;
        worst_time_s     = 0.0;

        for (int step = 0; step <= DRIFT_STEPS; step++) begin
            /*verilator unroll_disable*/
            time_s = DRIFT_START_S * $pow(DRIFT_END_S / DRIFT_START_S, real'(step) / DRIFT_STEPS);
            drift  = $pow(time_s / DRIFT_START_S, DRIFT_EXPONENT);
            step_worst = 1.0e30;

            for (int word = 0; word < 2 * ROWS; word++) begin
                /*verilator unroll_disable*/
                row = word >> 1;
                for (int bit_index = 0; bit_index < BITS; bit_index++) begin
                    true_column = 4 * bit_index + 2 * (word & 1);

                    // Each pair's own low and drifted high cell
                    for (int line_row = 0; line_row < ROWS; line_row++) begin
                        low[line_row]  = cell_ohms[line_row][true_column];
                        high[line_row] = cell_ohms[line_row][true_column + 1];
                        if (low[line_row] > high[line_row]) begin
                            low[line_row]  = cell_ohms[line_row][true_column + 1];
                            high[line_row] = cell_ohms[line_row][true_column];
                        end
                        high[line_row] = high[line_row] * drift;
                    end

                    // T minus C of the selected pair and of the others, for data 0 and 1
                    for (int value = 0; value < 2; value++) begin
                        selected_difference[value] = (value == 1)
                            ? cell_current(low[row], row, row, share) - cell_current(high[row], row, row, share)
                            : cell_current(high[row], row, row, share) - cell_current(low[row], row, row, share);
                        leakage_difference[value] = 0.0;
                        for (int line_row = 0; line_row < ROWS; line_row++)
                            if (line_row != row)
                                leakage_difference[value] += (value == 1)
                                    ? cell_current(low[line_row], line_row, row, share)
                                      - cell_current(high[line_row], line_row, row, share)
                                    : cell_current(high[line_row], line_row, row, share)
                                      - cell_current(low[line_row], line_row, row, share);
                    end

                    for (int data = 0; data < 2; data++) begin
                        for (int background = 0; background < 16; background++) begin
                            difference = selected_difference[data]
                                       + leakage_difference[(background >> bit_index) & 1];
                            margin = margin_a(difference, data[0]) * 1.0e6;
                            if (margin < step_worst)
                                step_worst = margin;
                            if (margin < worst_ua) begin
                                worst_ua         = margin;
                                worst_word       = word;
                                worst_bit        = bit_index;
                                worst_data       = data;
                                worst_background = 4'(background);
                                worst_time_s     = time_s;
                            end
                        end
                    end
                end
            end

            // Worst margin at each drift time, for the datasheet's curve
            $display("drift_margin t_s = %.4g margin_ua = %.4f", time_s, step_worst);
        end
    endtask

endmodule
