// ------------------------------------------------------------------------------
// sweep_tb.sv    Code of the logic against skew, model detectors
// ------------------------------------------------------------------------------
`timescale 1fs / 1fs

// Icarus cannot pass a module parameter on to a string parameter of an
// instance, so the parameter file is named by a macro (-DMODEL_PARAMS).
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tests/cases/model_params_tt.txt"
`endif

module sweep_tb;

    localparam string PARAMS = `MODEL_PARAMS;

    // ==========================================================================
    // Time base
    // ==========================================================================
    // Times are in femtoseconds. Every run restarts the three clocks from its
    // own origin, with S1 rising at the origin and RF edge IN_PHASE half a
    // vernier step after a rising edge of S1. START is first sampled at CLK
    // edge START_EDGE. The phase of S1 against RF at START is then the same for
    // every skew, and N reads round(skew / STEP) for ideal detectors.
    localparam real PS         = 1000.0;
    localparam real S_PERIOD   = 1000.0 * PS;
    localparam real RF_PERIOD  = 990.099 * PS;
    localparam real STEP       = S_PERIOD - RF_PERIOD;
    localparam real GAP        = 3000.0 * PS;
    localparam int  IN_PHASE   = 60;
    localparam int  START_EDGE = 10;
    localparam int  LAST_EDGE  = 200;
    localparam real RF_FIRST   = IN_PHASE * STEP + STEP / 2.0;

    // ==========================================================================
    // Clocks, detectors and logic
    // ==========================================================================
    logic       S1    = 1'b0;
    logic       S2    = 1'b0;
    logic       RF    = 1'b0;
    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;
    logic       START = 1'b0;
    logic       D1, D2, D3;
    logic [6:0] N;
    logic       POL, DONE, ERR;

    real clock_delay;
    real skew_delay;

    always @(S1) S2 <= #(skew_delay) S1;
    // CLK rises clock_ps after RF falls, as rfclk and cml2cmos invert it
    always @(RF) CLK <= #(clock_delay) ~RF;

    detector_model #(.PARAMS(`MODEL_PARAMS), .SEED(11)) d1 (.a(S1), .b(RF), .q(D1));
    detector_model #(.PARAMS(`MODEL_PARAMS), .SEED(23)) d2 (.a(S2), .b(RF), .q(D2));
    detector_model #(.PARAMS(`MODEL_PARAMS), .SEED(37)) d3 (.a(S1), .b(S2), .q(D3));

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

    int clk_edge = -1;

    always @(posedge CLK) clk_edge++;

    // ==========================================================================
    // One run
    // ==========================================================================
    function automatic real wrap(input real value, input real period);
        wrap = value - period * $floor(value / period);
    endfunction

    bit running;

    task automatic run(input real skew_ps);
        realtime origin;

        origin     = $realtime + GAP;
        skew_delay = wrap(skew_ps * PS, S_PERIOD);
        clk_edge   = -1;
        running    = 1'b1;

        fork
            for (int k = 0; running; k++) begin
                #(origin + k * S_PERIOD - $realtime) S1 = 1'b1;
                #(S_PERIOD / 2.0) S1 = 1'b0;
            end

            for (int j = 0; running; j++) begin
                #(origin + RF_FIRST + j * RF_PERIOD - $realtime) RF = 1'b1;
                #(RF_PERIOD / 2.0) RF = 1'b0;
            end

            begin
                #(origin + RF_FIRST + START_EDGE * RF_PERIOD + clock_delay
                  - $realtime) START = 1'b1;
                wait (clk_edge >= START_EDGE + 4);
                wait (DONE === 1'b1 || clk_edge >= LAST_EDGE);
                running = 1'b0;
            end
        join

        // CLK's last rise follows RF's last fall, and must land before the next run counts
        START = 1'b0;
        #(GAP);
    endtask

    // ==========================================================================
    // Skews
    // ==========================================================================
    real   skews [$];
    string skew_file;
    int    file;
    real   value;

    initial begin
        clock_delay = detector_params::read_parameter(PARAMS, "clock_ps") * PS;
        skew_delay  = 0.0;

        if ($value$plusargs("skews=%s", skew_file)) begin
            file = $fopen(skew_file, "r");
            if (file == 0) $fatal(1, "sweep_tb: cannot open %s", skew_file);
            while ($fscanf(file, "%f", value) == 1) skews.push_back(value);
            $fclose(file);
        end else begin
            for (int skew = 0; skew <= 900; skew++) skews.push_back(skew);
        end

        #(100.0 * PS)  RST_N = 1'b0;
        #(1000.0 * PS) RST_N = 1'b1;

        foreach (skews[i]) begin
            run(skews[i]);
            if (DONE === 1'b1 && ^{N, POL, ERR} !== 1'bx)
                $display("%0.3f %0d %0d %0d", skews[i], N, POL, ERR);
            else
                $display("sweep_tb: no result at skew %0.3f ps", skews[i]);
        end

        $display("sweep_runs = %0d", skews.size());
        $finish(0);
    end

endmodule
