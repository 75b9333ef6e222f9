// ------------------------------------------------------------------------------
// threshold_tb.sv    Zero-skew threshold of the detector model
// ------------------------------------------------------------------------------
`timescale 1fs / 1fs

// Icarus cannot pass a module parameter on to a string parameter of an
// instance, so the parameter file is named by a macro (-DMODEL_PARAMS).
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tests/cases/model_params_tt.txt"
`endif

module threshold_tb;

    parameter real NOISE_PS  = 0.0;
    parameter real LOW_PS    = -20.0;
    parameter real HIGH_PS   = 20.0;
    parameter real RESOLVED  = 0.01;

    localparam real PS       = 1000.0;
    localparam real PERIOD   = 1000.0 * PS;
    localparam real STEP     = 9.9;
    localparam real READ     = 900.0 * PS;

    logic a = 1'b0;
    logic b = 1'b0;
    logic q;

    detector_model #(.PARAMS(`MODEL_PARAMS), .SEED(5)) dut (.a(a), .b(b), .q(q));

    // ==========================================================================
    // Vernier sequence
    // ==========================================================================
    // Each trial strobes skew + 19.8 ps, skew + 9.9 ps and then the skew under
    // test, one cycle each, and reads the last decision before the next cycle.
    realtime cycle_start = 0.0;

    task automatic strobe(input real skew_ps);
        cycle_start += PERIOD;
        fork
            begin
                #(cycle_start - $realtime) a = 1'b1;
                #(PERIOD / 2.0) a = 1'b0;
            end
            begin
                #(cycle_start + skew_ps * PS - $realtime) b = 1'b1;
                #(PERIOD / 2.0) b = 1'b0;
            end
        join
    endtask

    task automatic decide(input real skew_ps, output logic decision);
        strobe(skew_ps + 2.0 * STEP);
        strobe(skew_ps + STEP);
        strobe(skew_ps);
        #(cycle_start + skew_ps * PS + READ - $realtime);
        decision = q;
    endtask

    // ==========================================================================
    // Bisection
    // ==========================================================================
    real  low, high, middle;
    logic decision;

    initial begin
        // The model reads its file at time zero, so the noise is set after it.
        #(1.0);
        dut.noise_ps = NOISE_PS;

        cycle_start = 100.0 * PS;
        low  = LOW_PS;
        high = HIGH_PS;

        decide(low, decision);
        if (decision !== 1'b0) $fatal(1, "threshold_tb: decision %b at %0.2f ps, expected 0", decision, low);
        decide(high, decision);
        if (decision !== 1'b1) $fatal(1, "threshold_tb: decision %b at %0.2f ps, expected 1", decision, high);

        while (high - low > RESOLVED) begin
            middle = (low + high) / 2.0;
            decide(middle, decision);
            if (decision === 1'b1)      high = middle;
            else if (decision === 1'b0) low  = middle;
            else $fatal(1, "threshold_tb: decision %b at %0.4f ps", decision, middle);
        end

        $display("threshold_ps = %0.4f", (low + high) / 2.0);
        $finish(0);
    end

endmodule
