// =============================================================================
// cal_sar_tb.sv  Self-checking testbench of the search logic
// =============================================================================
//
// Every output edge of each calibration is logged and compared, edge by edge,
// with the sequence of section 4 of the plan, in absolute times from the
// launch edge (the rising edge that samples start, on which cal_en rises).
// The bench also checks the quiet window around each hold opening,
// half_step, done, the chosen code for a behavioural tank, detector and
// comparator, and the reset state. It ends by printing failures and
// unknown_outputs.
//
// Run with +timing to print the logged edges of the first calibration.

`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real PERIOD_NS     = 20.0;
    localparam real HALF_NS       = PERIOD_NS / 2.0;
    localparam real THRESHOLD     = 1.0;
    localparam real TILT_PER_STEP = 0.02;
    localparam real LOWER_GAIN    = 0.35;   // detector gain with range high
    localparam real SETTLE_NS     = 35.0;   // the stand-in detector's settling
    localparam real QUIET_NS      = 10.0;   // no other edge closer to a hold opening
    localparam int  DONE_CYCLE    = 29;
    localparam int  MAX_CYCLES    = 32;
    localparam int  CYCLES        = 30;     // cycles of a calibration before the idle ones
    localparam int  NSIG          = 13;
    localparam int  MAX_EVENTS    = 2048;
    localparam int  MAX_PRINTS    = 300;

    // -------------------------------------------------------------------------
    // The sequence of section 4, in ns from the launch edge
    // -------------------------------------------------------------------------
    // Range step: cycles 0 to 4 at code 8, 2.40 GHz, range low
    localparam real RANGE_SELECT_RISE = 0.0;                    // launch edge
    localparam real RANGE_LO_RISE     = 0.0;                    // launch edge
    localparam real RANGE_HI_RISE     = 0.5 * PERIOD_NS;        // cycle 0, falling edge
    localparam real RANGE_LO_FALL     = 3.0 * PERIOD_NS;        // cycle 3, rising edge
    localparam real RANGE_HI_FALL     = 3.5 * PERIOD_NS;        // cycle 3, falling edge
    localparam real RANGE_STROBE_RISE = 4.0 * PERIOD_NS;        // cycle 4
    localparam real FIRST_BIT_NS      = 5.0 * PERIOD_NS;        // comp_out taken, select falls
    // Bit n starts at FIRST_BIT_NS + n * BIT_NS; times below are from its cycle 0
    localparam real BIT_NS            = 6.0 * PERIOD_NS;
    localparam real BIT_LO_RISE       = 0.0;                    // cycle 0, rising: trial set, tone low
    localparam real BIT_LO_FALL       = 2.0 * PERIOD_NS;        // cycle 2, rising edge
    localparam real BIT_TONE_RISE     = 2.5 * PERIOD_NS;        // cycle 2, falling edge
    localparam real BIT_HI_RISE       = 2.5 * PERIOD_NS;        // cycle 2, falling edge
    localparam real BIT_HI_FALL       = 4.5 * PERIOD_NS;        // cycle 4, falling edge
    localparam real BIT_STROBE_RISE   = 5.0 * PERIOD_NS;        // cycle 5
    localparam real DONE_NS           = DONE_CYCLE * PERIOD_NS; // cycle 29

    logic       clk      = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n    = 1'b1;
    logic       start    = 1'b0;
    logic       comp_out = 1'b0;
    logic [3:0] code;
    logic       half_step, range, tone_hi, track_lo, track_hi, select, strobe, cal_en, done;

    int failures        = 0;
    int unknown_outputs = 0;
    int printed         = 0;

    cal_sar dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .comp_out  (comp_out),
        .code      (code),
        .half_step (half_step),
        .range     (range),
        .tone_hi   (tone_hi),
        .track_lo  (track_lo),
        .track_hi  (track_hi),
        .select    (select),
        .strobe    (strobe),
        .cal_en    (cal_en),
        .done      (done)
    );

    always begin
        #(HALF_NS);
        if (clock_on) clk = ~clk;
    end

    task automatic fail(input string message);
        failures++;
        if (printed < MAX_PRINTS) $display("mismatch: %s", message);
        else if (printed == MAX_PRINTS) $display("mismatch: further mismatches not printed");
        printed++;
    endtask

    // -------------------------------------------------------------------------
    // Outputs, in the port order of cal_sar
    // -------------------------------------------------------------------------

    localparam int SIG_HALF_STEP = 4, SIG_RANGE = 5, SIG_TONE_HI = 6, SIG_TRACK_LO = 7,
                   SIG_TRACK_HI = 8, SIG_SELECT = 9, SIG_STROBE = 10, SIG_CAL_EN = 11,
                   SIG_DONE = 12;

    function automatic string sig_name(input int sig);
        case (sig)
            0:  return "code3";
            1:  return "code2";
            2:  return "code1";
            3:  return "code0";
            4:  return "half_step";
            5:  return "range";
            6:  return "tone_hi";
            7:  return "track_lo";
            8:  return "track_hi";
            9:  return "select";
            10: return "strobe";
            11: return "cal_en";
            default: return "done";
        endcase
    endfunction

    function automatic logic [NSIG-1:0] outputs();
        return {code, half_step, range, tone_hi, track_lo, track_hi, select, strobe, cal_en, done};
    endfunction

    function automatic logic bit_of(input logic [NSIG-1:0] word, input int sig);
        return word[NSIG - 1 - sig];
    endfunction

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);
    endfunction

    function automatic real rel_ns(input longint at_ps, input longint launch_ps);
        return real'(at_ps - launch_ps) / 1000.0;
    endfunction

    task automatic count_unknown(input string where);
        logic [NSIG-1:0] now;
        int              found;
        now   = outputs();
        found = 0;
        for (int i = 0; i < NSIG; i++)
            if (now[i] === 1'bx || now[i] === 1'bz) found++;
        if (found > 0)
            $display("unknown: %0d output bits unknown %s, outputs %b", found, where, now);
        unknown_outputs += found;
    endtask

    // -------------------------------------------------------------------------
    // Edge log
    // -------------------------------------------------------------------------

    longint          ev_ps  [MAX_EVENTS];
    int              ev_sig [MAX_EVENTS];
    logic            ev_val [MAX_EVENTS];
    bit              ev_hit [MAX_EVENTS];
    int              n_events  = 0;
    bit              recording = 1'b0;
    logic [NSIG-1:0] seen_before;

    always @(code or half_step or range or tone_hi or track_lo or track_hi or select
             or strobe or cal_en or done) note_change();

    task automatic note_change();
        logic [NSIG-1:0] now;
        now = outputs();
        for (int sig = 0; sig < NSIG; sig++)
            if (bit_of(now, sig) !== bit_of(seen_before, sig) && recording) begin
                if (n_events < MAX_EVENTS) begin
                    ev_ps[n_events]  = now_ps();
                    ev_sig[n_events] = sig;
                    ev_val[n_events] = bit_of(now, sig);
                    ev_hit[n_events] = 1'b0;
                end
                n_events++;
            end
        seen_before = now;
    endtask

    // -------------------------------------------------------------------------
    // Analog stand-in (behavioural: tank, detector, holds, comparator)
    // -------------------------------------------------------------------------

    real crossing = 8.0;
    real level    = 0.5;
    real held_lo  = 0.0;
    real held_hi  = 0.0;
    real input_moved_at  = 0.0;   // last change of what the detector sees
    real select_moved_at = 0.0;   // last change of what the threshold path sees
    real lo_tracking_at  = 0.0;
    real hi_tracking_at  = 0.0;

    // Tank gain at one band edge, with the tilt G(2.40) - G(2.48) equal to
    // TILT_PER_STEP times (code - crossing): a higher code adds capacitance
    function automatic real gain(input logic high_tone, input logic [3:0] bank_code);
        real tilt;
        tilt = real'(bank_code) - crossing;
        return high_tone ? 1.0 - 0.5 * TILT_PER_STEP * tilt
                         : 1.0 + 0.5 * TILT_PER_STEP * tilt;
    endfunction

    function automatic real detector_now();
        if (cal_en !== 1'b1) return 0.0;
        return level * gain(tone_hi, code) * ((range === 1'b1) ? LOWER_GAIN : 1.0);
    endfunction

    always @(code or tone_hi or range or cal_en) input_moved_at = $realtime;
    always @(select or cal_en) select_moved_at = $realtime;
    always @(posedge track_lo) lo_tracking_at = $realtime;
    always @(posedge track_hi) hi_tracking_at = $realtime;

    // A hold keeps what it tracked when its input falls. The reading is taken
    // 1 ps later, so that anything moving on the same edge counts as unsettled
    // whatever the order of the simulator's events. Settling is judged within
    // a calibration only, not where a reset drops the holds.
    always @(negedge track_lo) begin : open_lo
        real opened;
        opened = $realtime;
        #0.001;
        if (recording && opened - input_moved_at < SETTLE_NS)
            fail($sformatf("track_lo opened %0.3f ns after the detector's input moved, at %0.3f ns",
                           opened - input_moved_at, opened));
        if (recording && opened - lo_tracking_at < SETTLE_NS)
            fail($sformatf("track_lo tracked only %0.3f ns, at %0.3f ns", opened - lo_tracking_at, opened));
        held_lo = detector_now();
    end

    always @(negedge track_hi) begin : open_hi
        real opened;
        opened = $realtime;
        #0.001;
        if (!recording) ;
        else if (select === 1'b1) begin
            if (opened - select_moved_at < SETTLE_NS)
                fail($sformatf("track_hi opened %0.3f ns after the threshold moved, at %0.3f ns",
                               opened - select_moved_at, opened));
        end else if (opened - input_moved_at < SETTLE_NS)
            fail($sformatf("track_hi opened %0.3f ns after the detector's input moved, at %0.3f ns",
                           opened - input_moved_at, opened));
        if (recording && opened - hi_tracking_at < SETTLE_NS)
            fail($sformatf("track_hi tracked only %0.3f ns, at %0.3f ns", opened - hi_tracking_at, opened));
        held_hi = (select === 1'b1) ? THRESHOLD : detector_now();
    end

    // StrongARM decides on the rising strobe, and its SR latch keeps the result
    always @(posedge strobe) begin
        if (track_lo !== 1'b0 || track_hi !== 1'b0)
            fail($sformatf("strobe rose at %0.3f ns with a hold still tracking", $realtime));
        comp_out <= #1 (held_lo > held_hi);
    end

    // -------------------------------------------------------------------------
    // Expected sequence
    // -------------------------------------------------------------------------

    // State before the launch edge, and the case in hand
    logic [3:0] prev_code  = 4'b1000;
    logic       prev_range = 1'b0;
    logic       prev_done  = 1'b0;
    logic [3:0] case_trial [4];
    logic [3:0] case_final;
    logic       case_range;

    function automatic logic in_span(input real t, input real from, input real till);
        return (t >= from) && (t < till);
    endfunction

    // Every output at t ns from the launch edge
    function automatic logic [NSIG-1:0] expected_outputs(input real t);
        logic [3:0] c;
        logic       hs, rg, tone, tlo, thi, sel, stb, en, dn;
        int         n;
        real        tb;
        tone = 1'b0; tlo = 1'b0; thi = 1'b0; sel = 1'b0; stb = 1'b0;
        if (t < 0.0) begin
            c = prev_code;  hs = 1'b1; rg = prev_range; en = 1'b0; dn = prev_done;
        end else if (t >= DONE_NS) begin
            c = case_final; hs = 1'b1; rg = case_range; en = 1'b0; dn = 1'b1;
        end else if (t < FIRST_BIT_NS) begin
            c   = 4'b1000; hs = 1'b0; rg = 1'b0; en = 1'b1; dn = 1'b0;
            tlo = in_span(t, RANGE_LO_RISE, RANGE_LO_FALL);
            thi = in_span(t, RANGE_HI_RISE, RANGE_HI_FALL);
            sel = in_span(t, RANGE_SELECT_RISE, FIRST_BIT_NS);
            stb = in_span(t, RANGE_STROBE_RISE, FIRST_BIT_NS);
        end else begin
            n    = int'($floor((t - FIRST_BIT_NS) / BIT_NS));
            tb   = t - FIRST_BIT_NS - real'(n) * BIT_NS;
            c    = case_trial[n]; hs = 1'b0; rg = case_range; en = 1'b1; dn = 1'b0;
            tlo  = in_span(tb, BIT_LO_RISE, BIT_LO_FALL);
            tone = in_span(tb, BIT_TONE_RISE, BIT_NS);
            thi  = in_span(tb, BIT_HI_RISE, BIT_HI_FALL);
            stb  = in_span(tb, BIT_STROBE_RISE, BIT_NS);
        end
        return {c, hs, rg, tone, tlo, thi, sel, stb, en, dn};
    endfunction

    // Largest code whose tilt reads below zero, or 0 where none does
    function automatic logic [3:0] best_code(input real crossing_at);
        logic [3:0] best;
        best = 4'd0;
        for (int c = 0; c < 16; c++)
            if (real'(c) - crossing_at < 0.0) best = c[3:0];
        return best;
    endfunction

    // -------------------------------------------------------------------------
    // Checks on one calibration
    // -------------------------------------------------------------------------

    // All outputs in the middle of half cycle h (h = 0 starts on the launch edge)
    task automatic sample(input longint launch_ps, input int h, input string label);
        logic [NSIG-1:0] now, wanted;
        string           where;
        real             t;
        t = HALF_NS * h + HALF_NS / 2.0;
        $sformat(where, "%0.1f ns, %s", t, label);
        if (now_ps() - launch_ps != longint'(t * 1000.0))
            fail($sformatf("sampled at %0.3f ns, not in the middle of a half cycle, %s",
                           rel_ns(now_ps(), launch_ps), where));
        now    = outputs();
        wanted = expected_outputs(t);
        count_unknown(where);
        for (int sig = 0; sig < NSIG; sig++)
            if (bit_of(now, sig) !== bit_of(wanted, sig))
                fail($sformatf("%s is %b, expected %b, at %s", sig_name(sig), bit_of(now, sig),
                               bit_of(wanted, sig), where));
    endtask

    // Each expected edge in turn must be logged at its exact time with its new
    // value, and no logged edge may be left over.
    task automatic check_edges(input longint launch_ps, input int halves, input string label);
        logic   was, becomes;
        longint at_ps;
        bit     found;
        if (n_events > MAX_EVENTS) begin
            fail($sformatf("%0d edges logged, more than %0d, %s", n_events, MAX_EVENTS, label));
            return;
        end
        for (int i = 0; i < n_events; i++) ev_hit[i] = 1'b0;
        for (int sig = 0; sig < NSIG; sig++)
            for (int h = 0; h < halves; h++) begin
                was     = bit_of(expected_outputs(HALF_NS * h - HALF_NS / 2.0), sig);
                becomes = bit_of(expected_outputs(HALF_NS * h + HALF_NS / 2.0), sig);
                if (was === becomes) continue;
                at_ps = launch_ps + longint'(HALF_NS * h * 1000.0);
                found = 1'b0;
                for (int i = 0; i < n_events && !found; i++)
                    if (!ev_hit[i] && ev_sig[i] == sig && ev_ps[i] == at_ps && ev_val[i] === becomes) begin
                        ev_hit[i] = 1'b1;
                        found     = 1'b1;
                    end
                if (!found)
                    fail($sformatf("%s should go to %b at %0.3f ns, %s", sig_name(sig), becomes,
                                   HALF_NS * h, label));
            end
        for (int i = 0; i < n_events; i++)
            if (!ev_hit[i])
                fail($sformatf("%s went to %b at %0.3f ns, not in the sequence, %s", sig_name(ev_sig[i]),
                               ev_val[i], rel_ns(ev_ps[i], launch_ps), label));
    endtask

    // Both holds must open with no other output moving within QUIET_NS on
    // either side. An edge exactly QUIET_NS away is allowed: the table itself
    // puts the next edge half a cycle after each opening.
    task automatic check_quiet(input longint launch_ps, input string label);
        int  range_lo, range_hi, bit_lo, bit_hi;
        real at;
        range_lo = 0; range_hi = 0; bit_lo = 0; bit_hi = 0;
        for (int e = 0; e < n_events; e++) begin
            if (!((ev_sig[e] == SIG_TRACK_LO || ev_sig[e] == SIG_TRACK_HI) && ev_val[e] === 1'b0)) continue;
            at = rel_ns(ev_ps[e], launch_ps);
            if (at < FIRST_BIT_NS) begin
                if (ev_sig[e] == SIG_TRACK_LO) range_lo++; else range_hi++;
            end else begin
                if (ev_sig[e] == SIG_TRACK_LO) bit_lo++; else bit_hi++;
            end
            for (int f = 0; f < n_events; f++) begin
                if (f == e) continue;
                if (ev_ps[f] - ev_ps[e] < longint'(QUIET_NS * 1000.0)
                    && ev_ps[e] - ev_ps[f] < longint'(QUIET_NS * 1000.0))
                    fail($sformatf("%s went to %b at %0.3f ns, within %0.1f ns of %s opening at %0.3f ns, %s",
                                   sig_name(ev_sig[f]), ev_val[f], rel_ns(ev_ps[f], launch_ps), QUIET_NS,
                                   sig_name(ev_sig[e]), at, label));
            end
        end
        if (range_lo != 1 || range_hi != 1 || bit_lo != 4 || bit_hi != 4)
            fail($sformatf("%0d and %0d hold openings (track_lo, track_hi) in the range step, %0d and %0d in the bits, expected 1, 1, 4 and 4, %s",
                           range_lo, range_hi, bit_lo, bit_hi, label));
    endtask

    // First logged edge of sig to value, in ns from launch, or -1
    function automatic real first_edge(input int sig, input logic value, input longint launch_ps);
        for (int i = 0; i < n_events; i++)
            if (ev_sig[i] == sig && ev_val[i] === value) return rel_ns(ev_ps[i], launch_ps);
        return -1.0;
    endfunction

    // half_step low exactly from the launch edge to done; done in cycle 29
    task automatic check_done(input longint launch_ps, input string label);
        real en_rise, hs_fall, hs_rise, done_rise, en_fall;
        en_rise   = first_edge(SIG_CAL_EN,    1'b1, launch_ps);
        hs_fall   = first_edge(SIG_HALF_STEP, 1'b0, launch_ps);
        hs_rise   = first_edge(SIG_HALF_STEP, 1'b1, launch_ps);
        done_rise = first_edge(SIG_DONE,      1'b1, launch_ps);
        en_fall   = first_edge(SIG_CAL_EN,    1'b0, launch_ps);
        if (en_rise != 0.0 || hs_fall != 0.0)
            fail($sformatf("cal_en rose at %0.3f ns and half_step fell at %0.3f ns, both expected on the launch edge, %s",
                           en_rise, hs_fall, label));
        if (done_rise != DONE_NS || done_rise >= MAX_CYCLES * PERIOD_NS)
            fail($sformatf("done rose at %0.3f ns, expected %0.3f ns (cycle %0d), %s",
                           done_rise, DONE_NS, DONE_CYCLE, label));
        if (hs_rise != done_rise || en_fall != done_rise)
            fail($sformatf("half_step rose at %0.3f ns and cal_en fell at %0.3f ns, expected with done at %0.3f ns, %s",
                           hs_rise, en_fall, done_rise, label));
    endtask

    task automatic print_edges(input longint launch_ps);
        for (int i = 0; i < n_events && i < MAX_EVENTS; i++)
            $display("timing: %9.3f ns  %-9s -> %b", rel_ns(ev_ps[i], launch_ps), sig_name(ev_sig[i]), ev_val[i]);
    endtask

    // -------------------------------------------------------------------------
    // One calibration
    // -------------------------------------------------------------------------

    bit timing_printed = 1'b0;

    // From a start pulse to CYCLES cycles after the launch edge, then idle
    // cycles. busy_start_cycle pulses start again in that cycle of the search
    // (-1 for none), and hold_start keeps start high through the whole run.
    task automatic run_case(input real crossing_at, input real detector_level,
                            input int busy_start_cycle, input bit hold_start);
        logic [3:0] kept;
        longint     launch_ps;
        int         halves;
        string      label;

        crossing = crossing_at;
        level    = detector_level;
        $sformat(label, "crossing %0.2f, level %0.2f", crossing_at, detector_level);

        // Reference search, and the range the range step should choose
        case_range = (detector_level * gain(1'b0, 4'b1000) > THRESHOLD);
        kept = 4'b0000;
        for (int b = 3; b >= 0; b--) begin
            case_trial[3 - b] = kept | (4'b0001 << b);
            if (!(real'(case_trial[3 - b]) > crossing_at)) kept = case_trial[3 - b];
        end
        case_final = kept;
        if (case_final !== best_code(crossing_at))
            fail($sformatf("reference search gives %0d, best code %0d, %s", case_final,
                           best_code(crossing_at), label));

        halves = 2 * (CYCLES + (hold_start ? 12 : 4));

        // start rises half a cycle before the launch edge
        @(negedge clk);
        n_events    = 0;
        seen_before = outputs();
        recording   = 1'b1;
        start       = 1'b1;
        #(HALF_NS / 2.0);
        launch_ps = now_ps() + longint'(HALF_NS / 2.0 * 1000.0);
        sample(launch_ps, -1, label);
        @(posedge clk);
        if (now_ps() != launch_ps) fail($sformatf("the bench's clock moved, %s", label));

        // Sample every half cycle in its middle; start is sampled on rising
        // edges, so it changes only in second halves
        for (int h = 0; h < halves; h++) begin
            #(HALF_NS / 2.0);
            sample(launch_ps, h, label);
            if (h % 2 == 1) begin
                if (h == 1 && !hold_start) start = 1'b0;
                if (busy_start_cycle >= 0 && h == 2 * busy_start_cycle + 1) start = 1'b1;
                if (busy_start_cycle >= 0 && h == 2 * busy_start_cycle + 3) start = 1'b0;
            end
            #(HALF_NS / 2.0);
        end
        recording = 1'b0;

        check_edges(launch_ps, halves, label);
        check_quiet(launch_ps, label);
        check_done(launch_ps, label);
        if ($test$plusargs("timing") && !timing_printed) begin
            print_edges(launch_ps);
            timing_printed = 1'b1;
        end

        start      = 1'b0;
        prev_code  = case_final;
        prev_range = case_range;
        prev_done  = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Reset state
    // -------------------------------------------------------------------------

    task automatic expect_reset_state(input string where);
        logic [NSIG-1:0] wanted;
        count_unknown(where);
        wanted = {4'b1000, 1'b1, 1'b0, 7'b0000000};
        if (outputs() !== wanted)
            fail($sformatf("outputs are %b, expected %b (code 8, half_step high, the rest low), %s",
                           outputs(), wanted, where));
        if (half_step !== 1'b1) fail($sformatf("half_step is %b in the reset state, %s", half_step, where));
        prev_code  = 4'b1000;
        prev_range = 1'b0;
        prev_done  = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        if (DONE_NS != FIRST_BIT_NS + 4.0 * BIT_NS || DONE_CYCLE >= MAX_CYCLES)
            fail("the bench's own table does not end with done in cycle 29");

        // Reset test: asynchronous assertion with the clock stopped
        #5;
        rst_n = 1'b0;
        #1;
        expect_reset_state("in reset, clock stopped");
        clock_on = 1'b1;
        repeat (3) @(negedge clk);
        expect_reset_state("in reset, clock running");
        rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            expect_reset_state("after reset");
        end

        // Crossings on each side of code 8, both ranges
        run_case(11.4, 1.6, -1, 1'b0);
        run_case( 4.6, 0.6, -1, 1'b0);
        run_case(11.4, 0.6, -1, 1'b0);
        run_case( 4.6, 1.6, -1, 1'b0);

        // Crossings all over the range at four fractional positions, each
        // fraction in both ranges on both sides of code 8, and beyond the ends
        for (int c = 0; c < 16; c++) begin
            run_case(real'(c) + 0.1, (c % 2) ? 1.6 : 0.6, -1, 1'b0);
            run_case(real'(c) + 0.4, (c % 2) ? 0.6 : 1.6, -1, 1'b0);
            run_case(real'(c) + 0.6, (c % 2) ? 1.6 : 0.6, -1, 1'b0);
            run_case(real'(c) + 0.9, (c % 2) ? 0.6 : 1.6, -1, 1'b0);
        end
        run_case(-0.5, 1.6, -1, 1'b0);
        run_case(-0.5, 0.6, -1, 1'b0);
        run_case(16.3, 0.6, -1, 1'b0);
        run_case(16.3, 1.6, -1, 1'b0);

        // Start while searching is ignored, in the range step, in a bit and
        // on the last edge; a held start runs once
        run_case(6.4, 1.6,  2, 1'b0);
        run_case(6.4, 1.6, 12, 1'b0);
        run_case(9.6, 0.6, 28, 1'b0);
        run_case(9.6, 0.6, -1, 1'b1);
        run_case(2.4, 1.6, -1, 1'b0);

        // Reset in the middle of a search, then recovery
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (14) @(negedge clk);
        #2 rst_n = 1'b0;
        #1 expect_reset_state("reset during the search");
        @(negedge clk) rst_n = 1'b1;
        repeat (2) begin
            @(negedge clk);
            expect_reset_state("after reset during the search");
        end
        run_case(13.6, 1.6, -1, 1'b0);
        run_case( 3.3, 0.6, -1, 1'b0);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
