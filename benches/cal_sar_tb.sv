// =============================================================================
// cal_sar_tb.sv  Self-checking testbench of the search logic
// =============================================================================

`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real PERIOD_NS     = 20.0;
    localparam real THRESHOLD     = 1.0;
    localparam real TILT_PER_STEP = 0.02;
    localparam int  CYCLES        = 30;

    logic       clk      = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n    = 1'b1;
    logic       start    = 1'b0;
    logic       comp_out = 1'b0;
    logic [3:0] code;
    logic       range, tone_hi, track_lo, track_hi, select, strobe, cal_en, done;

    int failures        = 0;
    int unknown_outputs = 0;

    cal_sar dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .comp_out (comp_out),
        .code     (code),
        .range    (range),
        .tone_hi  (tone_hi),
        .track_lo (track_lo),
        .track_hi (track_hi),
        .select   (select),
        .strobe   (strobe),
        .cal_en   (cal_en),
        .done     (done)
    );

    always begin
        #(PERIOD_NS / 2.0);
        if (clock_on) clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Analog stand-in
    // -------------------------------------------------------------------------

    real crossing = 8.0;
    real level    = 0.5;
    real detector = 0.0;
    real held_lo  = 0.0;
    real held_hi  = 0.0;

    // Tank gain at one band edge, with the tilt G(2.40) - G(2.48) equal to
    // TILT_PER_STEP times (code - crossing)
    function automatic real gain(input logic high_tone, input logic [3:0] bank_code);
        real tilt;
        tilt = real'(bank_code) - crossing;
        return high_tone ? 1.0 - 0.5 * TILT_PER_STEP * tilt
                         : 1.0 + 0.5 * TILT_PER_STEP * tilt;
    endfunction

    // The detector reading is taken half a cycle after each edge, so a hold
    // that falls on the same edge as a tone change keeps the old tone.
    always @(negedge clk) detector = level * gain(tone_hi, code);

    always @(negedge track_lo) held_lo = detector;
    always @(negedge track_hi) held_hi = select ? THRESHOLD : detector;

    // StrongARM decides on the rising strobe, and its SR latch keeps the result
    always @(posedge strobe) comp_out <= #1 (held_lo > held_hi);

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    function automatic logic [11:0] outputs();
        return {code, range, tone_hi, track_lo, track_hi, select, strobe, cal_en, done};
    endfunction

    task automatic count_unknown(input string where);
        logic [11:0] now;
        int          found;
        now   = outputs();
        found = 0;
        for (int i = 0; i < 12; i++)
            if (now[i] === 1'bx || now[i] === 1'bz) found++;
        if (found > 0)
            $display("unknown: %0d output bits unknown %s, outputs %b", found, where, now);
        unknown_outputs += found;
    endtask

    task automatic expect_bit(input string name, input logic seen, input logic wanted,
                              input string where);
        if (seen !== wanted) begin
            failures++;
            $display("mismatch: %s is %b, expected %b, %s", name, seen, wanted, where);
        end
    endtask

    task automatic expect_idle(input logic [3:0] wanted_code, input logic wanted_range,
                               input logic wanted_done, input string where);
        count_unknown(where);
        if (code !== wanted_code) begin
            failures++;
            $display("mismatch: code is %b, expected %b, %s", code, wanted_code, where);
        end
        expect_bit("range",    range,    wanted_range, where);
        expect_bit("tone_hi",  tone_hi,  1'b0,         where);
        expect_bit("track_lo", track_lo, 1'b0,         where);
        expect_bit("track_hi", track_hi, 1'b0,         where);
        expect_bit("select",   select,   1'b0,         where);
        expect_bit("strobe",   strobe,   1'b0,         where);
        expect_bit("cal_en",   cal_en,   1'b0,         where);
        expect_bit("done",     done,     wanted_done,  where);
    endtask

    // Largest code whose tilt reads below zero, or 0 where none does
    function automatic logic [3:0] best_code(input real crossing_at);
        logic [3:0] best;
        best = 4'd0;
        for (int c = 0; c < 16; c++)
            if (real'(c) - crossing_at < 0.0) best = c[3:0];
        return best;
    endfunction

    // One calibration from the start pulse to 30 cycles, then idle cycles.
    // busy_start_cycle pulses start again during the search (-1 for none), and
    // hold_start keeps start high through the whole run and the idle cycles.
    task automatic run_case(input real crossing_at, input real detector_level,
                            input int busy_start_cycle, input bit hold_start);
        logic [3:0] trial_code [4];
        logic [3:0] kept, final_code, wanted_code;
        logic       wanted_range;
        int         bit_index, step;
        string      where;

        crossing = crossing_at;
        level    = detector_level;

        wanted_range = (detector_level * gain(1'b0, 4'b1000) > THRESHOLD);
        kept = 4'b0000;
        for (int b = 3; b >= 0; b--) begin
            trial_code[3 - b] = kept | (4'b0001 << b);
            if (!(real'(trial_code[3 - b]) > crossing_at)) kept = trial_code[3 - b];
        end
        final_code = kept;
        if (final_code !== best_code(crossing_at)) begin
            failures++;
            $display("mismatch: reference search gives %0d, best code %0d, crossing %0.2f",
                     final_code, best_code(crossing_at), crossing_at);
        end

        @(negedge clk) start = 1'b1;
        @(negedge clk) if (!hold_start) start = 1'b0;

        for (int k = 0; k < CYCLES; k++) begin
            $sformat(where, "cycle %0d, crossing %0.2f, level %0.2f", k, crossing_at, detector_level);
            count_unknown(where);

            if (k < 5)        wanted_code = 4'b1000;
            else if (k < 29)  wanted_code = trial_code[(k - 5) / 6];
            else              wanted_code = final_code;
            if (code !== wanted_code) begin
                failures++;
                $display("mismatch: code is %b, expected %b, %s", code, wanted_code, where);
            end

            bit_index = (k >= 5 && k < 29) ? (k - 5) / 6 : -1;
            step      = (bit_index >= 0) ? (k - 5) % 6 : -1;

            expect_bit("range",    range,    (k >= 5) ? wanted_range : 1'b0,           where);
            expect_bit("select",   select,   (k >= 1 && k <= 4),                       where);
            expect_bit("track_lo", track_lo, (k == 1 || k == 2 || step == 0 || step == 1), where);
            expect_bit("track_hi", track_hi, (k == 1 || k == 2 || step == 2 || step == 3), where);
            expect_bit("tone_hi",  tone_hi,  (step >= 2),                              where);
            expect_bit("strobe",   strobe,   (k == 4 || step == 5),                    where);
            expect_bit("cal_en",   cal_en,   (k <= 28),                                where);
            expect_bit("done",     done,     (k == 29),                                where);

            if (busy_start_cycle >= 0 && k == busy_start_cycle)     start = 1'b1;
            if (busy_start_cycle >= 0 && k == busy_start_cycle + 1) start = 1'b0;
            if (k < CYCLES - 1) @(negedge clk);
        end

        repeat (hold_start ? 12 : 4) begin
            @(negedge clk);
            $sformat(where, "after done, crossing %0.2f", crossing_at);
            expect_idle(final_code, wanted_range, 1'b1, where);
        end
        start = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        // Reset test: asynchronous assertion with the clock stopped
        #5;
        rst_n = 1'b0;
        #1;
        expect_idle(4'b1000, 1'b0, 1'b0, "in reset, clock stopped");
        clock_on = 1'b1;
        repeat (3) @(negedge clk);
        expect_idle(4'b1000, 1'b0, 1'b0, "in reset, clock running");
        rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            expect_idle(4'b1000, 1'b0, 1'b0, "after reset");
        end

        // Crossings on each side of code 8, both ranges
        run_case(11.4, 1.6, -1, 1'b0);
        run_case( 4.6, 0.6, -1, 1'b0);
        run_case(11.4, 0.6, -1, 1'b0);
        run_case( 4.6, 1.6, -1, 1'b0);

        // Crossings all over the range and beyond its ends
        for (int c = 0; c < 16; c++) begin
            run_case(real'(c) + 0.4, (c % 2) ? 1.6 : 0.6, -1, 1'b0);
            run_case(real'(c) + 0.6, (c % 2) ? 0.6 : 1.6, -1, 1'b0);
        end
        run_case(-0.5, 1.6, -1, 1'b0);
        run_case(16.3, 0.6, -1, 1'b0);

        // Start while searching is ignored, a held start runs once
        run_case(6.4, 1.6, 12, 1'b0);
        run_case(9.6, 0.6, -1, 1'b1);
        run_case(2.4, 1.6, -1, 1'b0);

        // Reset in the middle of a search, then recovery
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (14) @(negedge clk);
        #2 rst_n = 1'b0;
        #1 expect_idle(4'b1000, 1'b0, 1'b0, "reset during the search");
        @(negedge clk) rst_n = 1'b1;
        repeat (2) begin
            @(negedge clk);
            expect_idle(4'b1000, 1'b0, 1'b0, "after reset during the search");
        end
        run_case(13.6, 1.6, -1, 1'b0);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
