// ------------------------------------------------------------------------------
// vernier_logic_tb.sv    Self-checking testbench of vernier_logic
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module vernier_logic_tb;

    // ==========================================================================
    // Time base
    // ==========================================================================
    // Phases are integers in units of 1/101 ps. The RF period is then 100000
    // units, S1 and S2 repeat every 101000 units, and one count is 1000 units.
    localparam longint  RF_PERIOD  = 100000;
    localparam longint  S_PERIOD   = 101000;
    localparam longint  S_HIGH     = 50500;
    localparam longint  STEP       = 1000;
    localparam int      BEAT       = 101;
    localparam realtime CLK_PERIOD = 990.099;

    localparam int     K             = 4;
    localparam int     HOLDOFF       = 8;
    localparam int     TIMEOUT       = 303;
    localparam int     CLEAR_LATENCY = 3;
    localparam int     DONE_LATENCY  = 8;
    localparam int     FULL_LATENCY  = 110;
    localparam int     LONGEST_RUN   = 2 * BEAT + DONE_LATENCY;
    localparam longint EDGE_LIMIT    = 4_000_000;
    localparam longint NO_FALL       = -1000;

    // Expected outcomes
    localparam int VALID    = 0;
    localparam int NO_COUNT = 1;
    localparam int NO_STOP  = 2;

    // Beat modes
    localparam int NORMAL     = 0;
    localparam int STUCK_LOW  = 1;
    localparam int STUCK_HIGH = 2;

    // Chatter masks invert samples at positions -4 to +27 about the fall,
    // where 0 is the last high sample and 1 the first low one.
    localparam int CHATTER_ORIGIN = 4;

    // ==========================================================================
    // Device under test
    // ==========================================================================
    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;
    logic       START = 1'b0;
    logic       D1    = 1'b0;
    logic       D2    = 1'b0;
    logic       D3    = 1'b0;
    logic [6:0] N;
    logic       POL;
    logic       DONE;
    logic       ERR;

    vernier_logic dut (
        .CLK   (CLK),
        .RST_N (RST_N),
        .START (START),
        .D1    (D1),
        .D2    (D2),
        .D3    (D3),
        .N     (N),
        .POL   (POL),
        .DONE  (DONE),
        .ERR   (ERR)
    );

    // ==========================================================================
    // Case settings
    // ==========================================================================
    longint skew         = 0;
    longint rf_offset    = 0;
    longint d3_offset    = 0;
    int     mode1        = NORMAL;
    int     mode2        = NORMAL;
    int     chatter1     = 0;
    int     chatter2     = 0;

    int     passed       = 0;
    int     failed       = 0;

    // ==========================================================================
    // Beat model
    // ==========================================================================
    function automatic longint wrap(longint value, longint period);
        wrap = value % period;
        if (wrap < 0) wrap = wrap + period;
    endfunction

    // Phase of RF edge k against the rising edge of S1 (beat 1) or S2 (beat 2)
    function automatic longint beat_phase(int beat, longint k);
        beat_phase = wrap(k * RF_PERIOD + rf_offset - (beat == 2 ? skew : 0), S_PERIOD);
    endfunction

    // Position of a phase about the in-phase fall, -50 to +50, where 0 is
    // the last high sample and 1 the first low one
    function automatic int fall_position(longint phase);
        int steps;
        steps = int'((BEAT - phase / STEP) % BEAT);
        fall_position = (steps > BEAT / 2) ? steps - BEAT : steps;
    endfunction

    function automatic logic clean_beat(int position);
        clean_beat = position < 1;
    endfunction

    function automatic logic chatter_bit(int mask, int position);
        chatter_bit = (position >= -CHATTER_ORIGIN && position < 32 - CHATTER_ORIGIN) ?
                      mask[position + CHATTER_ORIGIN] : 1'b0;
    endfunction

    // Detector decision for RF edge k
    function automatic logic beat_value(int beat, longint k);
        longint phase;
        int     mode, mask;
        mode = (beat == 1) ? mode1 : mode2;
        mask = (beat == 1) ? chatter1 : chatter2;
        if (mode == STUCK_LOW)  return 1'b0;
        if (mode == STUCK_HIGH) return 1'b1;
        phase = beat_phase(beat, k);
        beat_value = phase < S_HIGH;
        if (mask != 0) beat_value = beat_value ^ chatter_bit(mask, fall_position(phase));
    endfunction

    // First armed low sample about the fall, given a chatter mask
    function automatic int first_fall(int mask);
        int run;
        run = BEAT;
        for (int position = -CHATTER_ORIGIN; position <= 20; position++) begin
            if ((clean_beat(position) ^ chatter_bit(mask, position)) == 1'b0) begin
                if (run >= K) return position;
                run = 0;
            end else begin
                run++;
            end
        end
        return 1;
    endfunction

    // Expected count from the phases alone: S1 passes RF a whole number of
    // steps after S2, counted from the last high sample of D2.
    function automatic int expected_count();
        longint residue, steps;
        residue = wrap(rf_offset - skew, STEP);
        steps   = (residue + wrap(skew, S_PERIOD)) / STEP;
        expected_count = int'(wrap(steps + (1 - first_fall(chatter2)) - (1 - first_fall(chatter1)), BEAT));
    endfunction

    function automatic logic expected_polarity();
        expected_polarity = wrap(skew + d3_offset, S_PERIOD) < S_HIGH;
    endfunction

    // ==========================================================================
    // Clock, beat drive and monitors
    // ==========================================================================
    logic   clock_run      = 1'b0;
    longint edge_index     = 0;
    longint d1_fall_edge   = NO_FALL;
    longint d2_fall_edge   = NO_FALL;
    longint d2_begin_edge  = NO_FALL;
    longint count_open     = 0;
    int     d1_high_run    = 0;
    int     d2_high_run    = 0;
    longint done_rise_edge = -1;
    longint done_fall_edge = -1;
    int     done_falls     = 0;

    always begin
        #(CLK_PERIOD / 2);
        if (clock_run) CLK = ~CLK;
    end

    // A fall counts as accepted on the edge that samples its first low value,
    // after K high samples and more than HOLDOFF edges after the last one.
    function automatic bit accepted(logic beat, int high_run, longint last_fall);
        accepted = beat === 1'b0 && high_run >= K && edge_index - last_fall > HOLDOFF;
    endfunction

    // The logic captures at edge k the decision made at edge k-1, which the
    // model drives half a period after that edge.
    always @(posedge CLK) begin
        edge_index = edge_index + 1;
        if (accepted(D1, d1_high_run, d1_fall_edge)) d1_fall_edge = edge_index;
        if (accepted(D2, d2_high_run, d2_fall_edge)) begin
            if (d2_begin_edge < count_open) d2_begin_edge = edge_index;
            d2_fall_edge = edge_index;
        end
        d1_high_run = (D1 === 1'b1) ? d1_high_run + 1 : 0;
        d2_high_run = (D2 === 1'b1) ? d2_high_run + 1 : 0;
        if (edge_index > EDGE_LIMIT) begin
            failed++;
            $display("FAIL watchdog: %0d edges without finishing", EDGE_LIMIT);
            $display("logic_tb: %0d passed, %0d failed", passed, failed);
            $finish(0);
        end
        #(CLK_PERIOD / 2);
        D1 = beat_value(1, edge_index);
        D2 = beat_value(2, edge_index);
    end

    always @(posedge DONE) done_rise_edge = edge_index;

    always @(negedge DONE) begin
        done_fall_edge = edge_index;
        done_falls++;
    end

    // ==========================================================================
    // Helpers
    // ==========================================================================
    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", message);
        end
    endtask

    function automatic bit known(input logic [9:0] value);
        known = (^value) !== 1'bx;
    endfunction

    task automatic next_edge();
        @(posedge CLK);
        #1;
    endtask

    task automatic wait_edges(input int count);
        repeat (count) next_edge();
    endtask

    task automatic set_case(input longint skew_units, input longint residue,
                            input longint d3_units, input int mask1, input int mask2);
        skew      = skew_units;
        rf_offset = wrap(residue + skew_units, S_PERIOD);
        d3_offset = d3_units;
        chatter1  = mask1;
        chatter2  = mask2;
        mode1     = NORMAL;
        mode2     = NORMAL;
        #333;
        D3 = expected_polarity();
        wait_edges(20);
    endtask

    // First edge at or after edge_index + 6 that lies phase edges after the
    // first low sample of D2
    function automatic longint start_edge(int phase);
        longint fall_edge;
        fall_edge = edge_index;
        while (fall_position(beat_phase(2, fall_edge - 1)) != 1) fall_edge++;
        start_edge = fall_edge + phase - BEAT;
        while (start_edge < edge_index + 6) start_edge = start_edge + BEAT;
    endfunction

    // One measurement with START first sampled at edge m. The outputs are
    // then watched for hold cycles with START high and a few with it low.
    task automatic measure(input string name, input int phase, input int outcome,
                           input int longest, input int hold = 16);
        longint m, rise;
        int     expected_n, falls;
        logic   expected_pol, done_before;
        logic [9:0] result;
        string  tag;

        expected_n   = expected_count();
        expected_pol = expected_polarity();
        $sformat(tag, "%s phase %0d", name, phase);

        m = start_edge(phase);
        wait (edge_index >= m - 1);
        #(CLK_PERIOD / 2);
        done_before = DONE;
        count_open  = m + 2;
        START = 1'b1;

        wait_edges(4);
        check(DONE === 1'b0 && ERR === 1'b0, {tag, ": START did not clear DONE and ERR"});
        if (done_before === 1'b1)
            check(done_fall_edge - m == CLEAR_LATENCY,
                  $sformatf("%s: DONE cleared %0d edges after START, expected %0d", tag,
                            done_fall_edge - m, CLEAR_LATENCY));

        wait (done_rise_edge > m || edge_index >= m + TIMEOUT + 2 * DONE_LATENCY);
        #1;
        rise = done_rise_edge;
        if (rise <= m) begin
            check(1'b0, $sformatf("%s: DONE did not rise within %0d cycles", tag,
                                  TIMEOUT + 2 * DONE_LATENCY));
            START = 1'b0;
            wait_edges(8);
            return;
        end
        check(rise - m <= longest,
              $sformatf("%s: DONE %0d cycles after START, limit %0d", tag, rise - m, longest));

        case (outcome)
            VALID: begin
                check(ERR === 1'b0, $sformatf("%s: ERR = %b, expected 0", tag, ERR));
                check(N === 7'(expected_n), $sformatf("%s: N = %0d, expected %0d", tag, N, expected_n));
                check(POL === expected_pol, $sformatf("%s: POL = %b, expected %b", tag, POL, expected_pol));
                check(d1_fall_edge > m && rise - d1_fall_edge == DONE_LATENCY,
                      $sformatf("%s: DONE %0d edges after the D1 fall, expected %0d", tag,
                                rise - d1_fall_edge, DONE_LATENCY));
            end
            NO_COUNT: begin
                check(ERR === 1'b1, $sformatf("%s: ERR = %b, expected 1", tag, ERR));
                check(known({N, POL, DONE, ERR}), $sformatf("%s: N = %b, POL = %b unknown", tag, N, POL));
                check(rise - m == TIMEOUT, $sformatf("%s: DONE %0d edges after START, expected %0d",
                                                     tag, rise - m, TIMEOUT));
            end
            NO_STOP: begin
                check(ERR === 1'b1, $sformatf("%s: ERR = %b, expected 1", tag, ERR));
                check(known({N, POL, DONE, ERR}), $sformatf("%s: N = %b, POL = %b unknown", tag, N, POL));
                check(d2_begin_edge >= count_open && rise - d2_begin_edge == FULL_LATENCY,
                      $sformatf("%s: DONE %0d edges after the D2 fall, expected %0d", tag,
                                rise - d2_begin_edge, FULL_LATENCY));
            end
        endcase

        // Hold until the next START
        result = {ERR, DONE, POL, N};
        falls  = done_falls;
        wait_edges(hold);
        START = 1'b0;
        wait_edges(6);
        check({ERR, DONE, POL, N} === result && done_falls == falls,
              $sformatf("%s: outputs changed after DONE", tag));
    endtask

    // Every start phase once, taken in the order in which they come round
    task automatic sweep(input string name);
        bit [BEAT-1:0] covered;
        int            phase;
        longint        fall_edge;
        covered = '0;
        repeat (BEAT) begin
            fall_edge = start_edge(0);
            phase     = int'(wrap(edge_index + 6 - fall_edge, BEAT));
            while (covered[phase]) phase = (phase + 1) % BEAT;
            covered[phase] = 1'b1;
            measure(name, phase, VALID, LONGEST_RUN);
        end
    endtask

    task automatic reset_with_clock_stopped(input string name);
        RST_N = 1'b0;
        #2000;
        check(known({N, POL, DONE, ERR}),
              $sformatf("%s: outputs unknown in reset, N = %b POL = %b DONE = %b ERR = %b",
                        name, N, POL, DONE, ERR));
        check({N, POL, DONE, ERR} === '0, $sformatf("%s: outputs not cleared by reset", name));
    endtask

    // ==========================================================================
    // Cases
    // ==========================================================================
    // Skews in units: 1 ps is 101 units, one count 1000 units (9.90 ps)
    localparam longint PS = 101;

    initial begin
        // Reset with the clock never started
        #1000;
        reset_with_clock_stopped("reset before clock");
        #1000;
        RST_N     = 1'b1;
        #1000;
        clock_run = 1'b1;
        wait_edges(4);
        check(known({N, POL, DONE, ERR}) && DONE === 1'b0,
              "reset release: outputs unknown or DONE set");

        // Intervals over every start phase, both count values of each
        set_case(0,         500, 0, 0, 0); sweep("0 ps");
        set_case(5 * PS,    200, 0, 0, 0); sweep("5 ps low");
        set_case(5 * PS,    700, 0, 0, 0); sweep("5 ps high");
        set_case(50 * PS,   100, 0, 0, 0); sweep("50 ps low");
        set_case(50 * PS,   990, 0, 0, 0); sweep("50 ps high");
        set_case(200 * PS,  300, 0, 0, 0); sweep("200 ps low");
        set_case(200 * PS,  900, 0, 0, 0); sweep("200 ps high");
        set_case(500 * PS,  100, 0, 0, 0); sweep("500 ps low");
        set_case(500 * PS,  600, 0, 0, 0); sweep("500 ps high");
        set_case(990 * PS,    5, 0, 0, 0); sweep("990 ps low");
        set_case(990 * PS,  500, 0, 0, 0); sweep("990 ps high");
        set_case(-STEP,     500, 0, 0, 0); sweep("-9.9 ps");

        // Both polarities at N = 0, 50, 51 and 100
        set_case(0,         500, -8 * PS, 0, 0); sweep("N 0 POL 0");
        set_case(0,         500,  8 * PS, 0, 0); sweep("N 0 POL 1");
        set_case(500 * PS,  100,  0,      0, 0); sweep("N 50 POL 0");
        set_case(500 * PS,  100, -8 * PS, 0, 0); sweep("N 50 POL 1");
        set_case(500 * PS,  600,  0,      0, 0); sweep("N 51 POL 0");
        set_case(500 * PS,  600, -8 * PS, 0, 0); sweep("N 51 POL 1");
        set_case(-5 * PS,   100,  0,      0, 0); sweep("N 100 POL 0");
        set_case(-5 * PS,   100,  8 * PS, 0, 0); sweep("N 100 POL 1");

        // Falls of D1 and D2 sampled in the same cycle
        set_case(995 * PS,  600, 0, 0, 0); sweep("same cycle");

        // Chatter about the fall
        set_case(200 * PS,  300, 0, 0, 32'h0040); sweep("D2 chatter after, one cycle");
        set_case(200 * PS,  300, 0, 0, 32'h00C0); sweep("D2 chatter after, two cycles");
        set_case(200 * PS,  300, 0, 0, 32'h0008); sweep("D2 chatter before, one cycle");
        set_case(200 * PS,  300, 0, 0, 32'h000C); sweep("D2 chatter before, two cycles");
        set_case(200 * PS,  300, 0, 32'h0040, 0); sweep("D1 chatter after, one cycle");
        set_case(200 * PS,  300, 0, 32'h00C0, 0); sweep("D1 chatter after, two cycles");
        set_case(200 * PS,  300, 0, 32'h0008, 0); sweep("D1 chatter before, one cycle");
        set_case(200 * PS,  300, 0, 32'h000C, 0); sweep("D1 chatter before, two cycles");

        // Second falls that only the hold-off rejects
        set_case(200 * PS,  300, 0, 0, 32'h03C0);    sweep("D2 hold-off");
        set_case(-3 * STEP, 300, 0, 32'h03C0, 0);    sweep("D1 hold-off");

        // Second fall after the hold-off that only the high run rejects
        set_case(200 * PS,  300, 0, 0, 32'h3800);    sweep("D2 short high run");

        // Result held while further beats pass
        set_case(200 * PS,  300, 0, 0, 0);
        measure("hold over three beats", 0, VALID, LONGEST_RUN, 3 * BEAT);

        // START with K-1 high samples of D2 left, N = 100
        set_case(-STEP,     500, 0, 0, 0);
        measure("K-1 samples before D2 falls", BEAT - (K - 1), VALID, (K - 1) + 100 + DONE_LATENCY);

        // Missing beats
        for (int beat = 1; beat <= 2; beat++) begin
            for (int mode = STUCK_LOW; mode <= STUCK_HIGH; mode++) begin
                set_case(200 * PS, 300, 0, 0, 0);
                if (beat == 1) mode1 = mode; else mode2 = mode;
                for (int phase = 0; phase < BEAT; phase += 25)
                    measure($sformatf("D%0d stuck %s", beat, mode == STUCK_LOW ? "low" : "high"),
                            phase, beat == 1 ? NO_STOP : NO_COUNT, TIMEOUT);
            end
        end

        // Reset with the clock stopped after a result
        set_case(200 * PS, 300, 0, 0, 0);
        measure("before reset", 0, VALID, LONGEST_RUN);
        START = 1'b1;
        wait_edges(LONGEST_RUN + 1);
        check(DONE === 1'b1 && N === 7'd20, "before reset: no result to clear");
        clock_run = 1'b0;
        #(3 * CLK_PERIOD);
        reset_with_clock_stopped("reset with clock stopped");
        RST_N = 1'b1;
        #1000;
        START     = 1'b0;
        clock_run = 1'b1;
        wait_edges(8);
        sweep("after reset");

        $display("logic_tb: %0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
