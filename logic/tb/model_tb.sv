// ------------------------------------------------------------------------------
// model_tb.sv    Self-checking testbench on model detectors
// ------------------------------------------------------------------------------
`timescale 1fs / 1fs

// Icarus cannot pass a module parameter on to a string parameter of an
// instance, so the parameter files are named by macros.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tests/cases/model_params_tt.txt"
`endif
`ifndef CHATTER_PARAMS
`define CHATTER_PARAMS "build/logic_model/model_params_chatter.txt"
`endif

module model_tb;

    // ==========================================================================
    // Time base
    // ==========================================================================
    // Times are in femtoseconds. Every run restarts the clocks from its own
    // origin, with S1 rising at the origin and RF edge IN_PHASE half a vernier
    // step after a rising edge of S1, so ideal detectors give
    // N = round(skew / STEP). CLK edges are numbered from the first RF edge of
    // the run.
    localparam real PS        = 1000.0;
    localparam real S_PERIOD  = 1000.0 * PS;
    localparam real RF_PERIOD = 990.099 * PS;
    localparam real STEP      = S_PERIOD - RF_PERIOD;
    localparam real GAP       = 3000.0 * PS;
    localparam int  IN_PHASE  = 60;
    localparam real RF_FIRST  = IN_PHASE * STEP + STEP / 2.0;
    localparam int  BEAT      = 101;

    // Logic defaults and latencies of logic/README.md
    localparam int K             = 4;
    localparam int HOLDOFF       = 8;
    localparam int TIMEOUT       = 303;
    localparam int CLEAR_LATENCY = 3;
    localparam int DONE_LATENCY  = 8;
    localparam int FULL_LATENCY  = 110;
    localparam int LONGEST_RUN   = 2 * BEAT + DONE_LATENCY;
    localparam int HOLD          = 12;

    // Expected outcomes
    localparam int VALID    = 0;
    localparam int NO_COUNT = 1;
    localparam int NO_STOP  = 2;

    // Pad modes
    localparam int RUNNING      = 0;
    localparam int STOPPED_LOW  = 1;
    localparam int STOPPED_HIGH = 2;

    // POL is left unchecked this close to an edge of S1 (ps)
    localparam real POL_MARGIN = 1.0;

    // ==========================================================================
    // Clocks, detectors and logic
    // ==========================================================================
    logic       source = 1'b0;
    logic       S1     = 1'b0;
    logic       S2     = 1'b0;
    logic       RF     = 1'b0;
    logic       CLK    = 1'b0;
    logic       RST_N  = 1'b1;
    logic       START  = 1'b0;
    logic       D1, D2, D3;
    logic [6:0] N;
    logic       POL, DONE, ERR;

    real clock_delay;
    real skew_delay;
    int  s1_mode = RUNNING;
    int  s2_mode = RUNNING;
    bit  chatter = 1'b0;

    always @(source) if (s1_mode == RUNNING) S1 = source;
    always @(source) if (s2_mode == RUNNING) S2 <= #(skew_delay) source;
    // CLK rises clock_ps after RF falls, as rfclk and cml2cmos invert it
    always @(RF) CLK <= #(clock_delay) ~RF;

    logic nominal1, nominal2, nominal3;
    logic noisy1, noisy2, noisy3;

    detector_model #(.PARAMS(`MODEL_PARAMS),   .SEED(11)) d1 (.a(S1), .b(RF), .q(nominal1));
    detector_model #(.PARAMS(`MODEL_PARAMS),   .SEED(23)) d2 (.a(S2), .b(RF), .q(nominal2));
    detector_model #(.PARAMS(`MODEL_PARAMS),   .SEED(37)) d3 (.a(S1), .b(S2), .q(nominal3));
    detector_model #(.PARAMS(`CHATTER_PARAMS), .SEED(41)) c1 (.a(S1), .b(RF), .q(noisy1));
    detector_model #(.PARAMS(`CHATTER_PARAMS), .SEED(53)) c2 (.a(S2), .b(RF), .q(noisy2));
    detector_model #(.PARAMS(`CHATTER_PARAMS), .SEED(67)) c3 (.a(S1), .b(S2), .q(noisy3));

    assign D1 = chatter ? noisy1 : nominal1;
    assign D2 = chatter ? noisy2 : nominal2;
    assign D3 = chatter ? noisy3 : nominal3;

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
    // Beat monitor
    // ==========================================================================
    // Edges are counted over the whole simulation, because the logic keeps
    // its state while the clocks stand between runs. A fall counts as
    // accepted on the edge that samples its first low value, after K high
    // samples and more than HOLDOFF edges after the last accepted one. The
    // detectors change near the middle of the CLK period, so each edge sees
    // the decision of the RF edge before it.
    longint edge_count    = 0;
    int     run_edge      = -1;
    longint start_edge    = -1;
    longint begin_edge    = -1;
    longint stop_edge     = -1;
    longint done_rise     = -1;
    longint done_fall     = -1;
    longint d1_fall       = -1000;
    longint d2_fall       = -1000;
    int     d1_high_run   = 0;
    int     d2_high_run   = 0;
    logic   d1_last       = 1'b0;
    logic   d2_last       = 1'b0;
    int     d1_run_length = 0;
    int     d2_run_length = 0;
    int     short_runs    = 0;

    function automatic bit accepted(logic beat, int high_run, longint last_fall);
        accepted = beat === 1'b0 && high_run >= K && edge_count - last_fall > HOLDOFF;
    endfunction

    always @(posedge CLK) begin
        edge_count++;
        run_edge++;

        if (START === 1'b1 && start_edge < 0) start_edge = edge_count;
        if (accepted(D2, d2_high_run, d2_fall)) begin
            d2_fall = edge_count;
            if (start_edge >= 0 && begin_edge < 0 && edge_count >= start_edge + 2) begin_edge = edge_count;
        end
        if (accepted(D1, d1_high_run, d1_fall)) begin
            d1_fall = edge_count;
            if (begin_edge >= 0 && stop_edge < 0) stop_edge = edge_count;
        end
        d1_high_run = (D1 === 1'b1) ? d1_high_run + 1 : 0;
        d2_high_run = (D2 === 1'b1) ? d2_high_run + 1 : 0;

        // Runs of one or two equal samples count as chatter
        if (D1 !== d1_last) begin
            if (d1_run_length < 3 && d1_run_length > 0) short_runs++;
            d1_run_length = 0;
        end
        if (D2 !== d2_last) begin
            if (d2_run_length < 3 && d2_run_length > 0) short_runs++;
            d2_run_length = 0;
        end
        d1_run_length++;
        d2_run_length++;
        d1_last = D1;
        d2_last = D2;
    end

    logic [9:0] done_result;

    always @(posedge DONE) begin
        done_rise   = edge_count;
        done_result = {ERR, DONE, POL, N};
    end

    always @(negedge DONE) done_fall = edge_count;

    // ==========================================================================
    // Checks
    // ==========================================================================
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    function automatic real wrap(input real value, input real period);
        wrap = value - period * $floor(value / period);
    endfunction

    function automatic int expected_count(input real skew_ps);
        expected_count = int'(wrap($floor(skew_ps * PS / STEP + 0.5), BEAT));
    endfunction

    function automatic int count_distance(input int a, input int b);
        int forward;
        forward = int'(wrap(a - b, BEAT));
        count_distance = (forward > BEAT / 2) ? BEAT - forward : forward;
    endfunction

    // ==========================================================================
    // One run
    // ==========================================================================
    // START is first sampled at CLK edge start_at of the run. The clocks stop
    // HOLD edges after DONE rises, or at last_edge.
    bit running;

    task automatic run(input real skew_ps, input int start_at, input int last_edge);
        realtime origin;

        origin     = $realtime + GAP;
        skew_delay = wrap(skew_ps * PS, S_PERIOD);
        run_edge   = -1;
        start_edge = -1;
        begin_edge = -1;
        stop_edge  = -1;
        running    = 1'b1;
        S1         = (s1_mode == STOPPED_HIGH);
        S2         = (s2_mode == STOPPED_HIGH);

        fork
            for (int k = 0; running; k++) begin
                #(origin + k * S_PERIOD - $realtime) source = 1'b1;
                #(S_PERIOD / 2.0) source = 1'b0;
            end

            for (int j = 0; running; j++) begin
                #(origin + RF_FIRST + j * RF_PERIOD - $realtime) RF = 1'b1;
                #(RF_PERIOD / 2.0) RF = 1'b0;
            end

            begin
                #(origin + RF_FIRST + start_at * RF_PERIOD + clock_delay
                  - $realtime) START = 1'b1;
                wait (run_edge >= start_at + CLEAR_LATENCY + 1);
                wait ((DONE === 1'b1 && done_rise > start_edge) || run_edge >= last_edge);
                if (DONE === 1'b1) wait (run_edge >= last_edge || edge_count >= done_rise + HOLD);
                running = 1'b0;
            end
        join

        START = 1'b0;
        #(GAP);
        S1 = 1'b0;
        S2 = 1'b0;
    endtask

    // One measurement and its checks. The run goes on for HOLD edges after
    // DONE, over which the outputs must hold. N must equal the skew's count
    // within tolerance, and a negative tolerance leaves out that check.
    task automatic measure(input string name, input real skew_ps, input int phase,
                           input int outcome, input int tolerance = 0);
        int         start_at, last_edge, expected_n;
        logic       done_before, expected_pol;
        logic [9:0] result;
        longint     rise;
        string      tag;
        real        position;

        $sformat(tag, "%s, %0.1f ps, phase %0d", name, skew_ps, phase);
        start_at     = 10 + phase;
        last_edge    = start_at + TIMEOUT + 2 * DONE_LATENCY + HOLD;
        expected_n   = expected_count(skew_ps);
        position     = wrap(skew_ps, 1000.0);
        expected_pol = position > 0.0 && position < 500.0;
        done_before  = DONE;

        run(skew_ps, start_at, last_edge);
        result = done_result;
        rise   = done_rise;

        if (done_before === 1'b1)
            check(done_fall - start_edge == CLEAR_LATENCY,
                  $sformatf("%s: DONE cleared %0d edges after START, expected %0d", tag,
                            done_fall - start_edge, CLEAR_LATENCY));
        if (!(done_rise > start_edge && start_edge >= 0)) begin
            check(1'b0, $sformatf("%s: DONE did not rise", tag));
            return;
        end
        check({ERR, DONE, POL, N} === result,
              $sformatf("%s: outputs changed after DONE, %b then %b", tag, result, {ERR, DONE, POL, N}));

        case (outcome)
            VALID: begin
                check(ERR === 1'b0, $sformatf("%s: ERR = %b, expected 0", tag, ERR));
                if (tolerance == 0)
                    check(N === 7'(expected_n), $sformatf("%s: N = %0d, expected %0d", tag, N, expected_n));
                else if (tolerance > 0)
                    check(count_distance(N, expected_n) <= tolerance,
                          $sformatf("%s: N = %0d, expected %0d within %0d", tag, N, expected_n, tolerance));
                check(begin_edge > 0 && stop_edge >= begin_edge && N === 7'(stop_edge - begin_edge),
                      $sformatf("%s: N = %0d, the beats fell %0d edges apart", tag, N,
                                stop_edge - begin_edge));
                if (position >= POL_MARGIN && $abs(position - 500.0) >= POL_MARGIN
                    && 1000.0 - position >= POL_MARGIN)
                    check(POL === expected_pol,
                          $sformatf("%s: POL = %b, expected %b", tag, POL, expected_pol));
                check(stop_edge > 0 && rise - stop_edge == DONE_LATENCY,
                      $sformatf("%s: DONE %0d edges after the D1 fall, expected %0d", tag,
                                rise - stop_edge, DONE_LATENCY));
                check(rise - start_edge <= LONGEST_RUN,
                      $sformatf("%s: DONE %0d edges after START, limit %0d", tag,
                                rise - start_edge, LONGEST_RUN));
            end
            NO_COUNT: begin
                check(ERR === 1'b1, $sformatf("%s: ERR = %b, expected 1", tag, ERR));
                check(^{N, POL} !== 1'bx, $sformatf("%s: N = %b, POL = %b unknown", tag, N, POL));
                check(rise - start_edge == TIMEOUT,
                      $sformatf("%s: DONE %0d edges after START, expected %0d", tag,
                                rise - start_edge, TIMEOUT));
            end
            NO_STOP: begin
                check(ERR === 1'b1, $sformatf("%s: ERR = %b, expected 1", tag, ERR));
                check(^{N, POL} !== 1'bx, $sformatf("%s: N = %b, POL = %b unknown", tag, N, POL));
                check(begin_edge > 0 && rise - begin_edge == FULL_LATENCY,
                      $sformatf("%s: DONE %0d edges after the D2 fall, expected %0d", tag,
                                rise - begin_edge, FULL_LATENCY));
            end
        endcase
    endtask

    // ==========================================================================
    // Cases
    // ==========================================================================
    // Skews are kept 1 ps or more from a code transition, where the 0.2 ps
    // noise of the typical file cannot move a decision.
    real intervals [] = '{0.0, 20.0, 47.0, 99.0, 150.0, 201.0, 248.0, 333.0, 399.0, 555.0,
                          601.0, 653.0, 751.0, 802.0, 849.0, 903.0, 951.0, 980.0, 990.0};
    real negatives [] = '{-3.0, -50.0};
    real noisy     [] = '{64.0, 150.0, 451.0, 555.0, 707.0, 777.0};
    real chatter_noise_ps;

    initial begin
        clock_delay      = detector_params::read_parameter(`MODEL_PARAMS, "clock_ps") * PS;
        chatter_noise_ps = detector_params::read_parameter(`CHATTER_PARAMS, "noise_ps");
        skew_delay       = 0.0;

        #(100.0 * PS)  RST_N = 1'b0;
        #(1000.0 * PS) RST_N = 1'b1;

        // Intervals over the range, START at 21 phases of the beat
        foreach (intervals[i])
            for (int phase = 0; phase < BEAT; phase += 5)
                measure("interval", intervals[i], phase, VALID);

        // S2 before S1
        foreach (negatives[i])
            for (int phase = 0; phase < BEAT; phase += 5)
                measure("negative", negatives[i], phase, VALID);

        // Missing beats
        for (int mode = STOPPED_LOW; mode <= STOPPED_HIGH; mode++) begin
            for (int phase = 0; phase < BEAT; phase += 25) begin
                s1_mode = mode;
                measure($sformatf("S1 stopped %s", mode == STOPPED_LOW ? "low" : "high"),
                        200.0, phase, NO_STOP);
                s1_mode = RUNNING;
                s2_mode = mode;
                measure($sformatf("S2 stopped %s", mode == STOPPED_LOW ? "low" : "high"),
                        200.0, phase, NO_COUNT);
                s2_mode = RUNNING;
            end
        end

        // Chatter from detectors with large noise
        // The noise moves the beats' transitions by a count or more, so N is held to
        // the accepted falls that the monitor saw, not to the skew.
        check(chatter_noise_ps >= 1.0,
              $sformatf("chatter: noise_ps of %0.2f in the chatter file is too small", chatter_noise_ps));
        chatter    = 1'b1;
        short_runs = 0;
        foreach (noisy[i])
            for (int phase = 0; phase < BEAT; phase += 5)
                measure("chatter", noisy[i], phase, VALID, -1);
        chatter = 1'b0;
        $display("chatter_toggles = %0d", short_runs);
        check(short_runs > 0, "chatter: no beat toggled near its transition");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
