// ------------------------------------------------------------------------------
// detector.sv    Real-number model of one skew detector
// ------------------------------------------------------------------------------
`timescale 1fs / 1fs

// ==============================================================================
// Parameter file
// ==============================================================================
// One value a line as "name value", '#' lines are comments. A name missing or
// given twice stops the simulation.
package detector_params;

    function automatic real read_parameter(input string path, input string key);
        int    file, found;
        string line, name;
        real   value, result;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "parameter file %s cannot be opened", path);
        found = 0;
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s %f", name, value) == 2 && name == key) begin
                found++;
                result = value;
            end
        end
        $fclose(file);
        if (found != 1) $fatal(1, "parameter file %s holds %0d values of %s", path, found, key);
        return result;
    endfunction

endpackage

module detector_model #(
    parameter string PARAMS  = "",
    parameter int    SEED    = 1,
    parameter real   SWING_A = 0.4,
    parameter real   SWING_B = 0.4,
    parameter real   EDGE_PS = 100.0
) (
    input  logic a,
    input  logic b,
    output logic q
);

    localparam real PS = 1000.0;

    // ==========================================================================
    // Block parameters
    // ==========================================================================
    real delay_a_ps, delay_b_ps, strobe_ps;
    real gain, offset_v, swing_v;
    real latch_offset_v, hysteresis_v, tau_ps, clkq_ps;
    real noise_ps;

    initial begin
        delay_a_ps     = detector_params::read_parameter(PARAMS, "delay_a_ps");
        delay_b_ps     = detector_params::read_parameter(PARAMS, "delay_b_ps");
        strobe_ps      = detector_params::read_parameter(PARAMS, "strobe_ps");
        gain           = detector_params::read_parameter(PARAMS, "gain");
        offset_v       = detector_params::read_parameter(PARAMS, "offset_v");
        swing_v        = detector_params::read_parameter(PARAMS, "swing_v");
        latch_offset_v = detector_params::read_parameter(PARAMS, "latch_offset_v");
        hysteresis_v   = detector_params::read_parameter(PARAMS, "hysteresis_v");
        tau_ps         = detector_params::read_parameter(PARAMS, "tau_ps");
        clkq_ps        = detector_params::read_parameter(PARAMS, "clkq_ps");
        noise_ps       = detector_params::read_parameter(PARAMS, "noise_ps");
        if (gain <= 0.0 || swing_v <= 0.0 || tau_ps <= 0.0 || noise_ps < 0.0)
            $fatal(1, "detector_model: gain, swing_v and tau_ps must be positive, noise_ps not negative");
    end

    // ==========================================================================
    // Pad waveforms
    // ==========================================================================
    // Each pad is a trapezoid of EDGE_PS ramps through its 50 % crossings. Edges
    // lie half a period apart, so the crossing nearest an instant sets the level.
    real a_edges [0:2], b_edges [0:2];
    bit  a_rises [0:2], b_rises [0:2];

    initial begin
        for (int i = 0; i < 3; i++) begin
            a_edges[i] = -1.0e9; a_rises[i] = 0;
            b_edges[i] = -1.0e9; b_rises[i] = 0;
        end
    end

    function automatic real ramp(input real t, input real crossing, input bit rising, input real swing);
        real share;
        share = (t - crossing) / EDGE_PS;
        if (share > 0.5)  share = 0.5;
        if (share < -0.5) share = -0.5;
        return rising ? swing * share : -swing * share;
    endfunction

    function automatic real level_a(input real t);
        int nearest = 0;
        for (int i = 1; i < 3; i++)
            if ($abs(t - a_edges[i]) < $abs(t - a_edges[nearest])) nearest = i;
        return ramp(t, a_edges[nearest], a_rises[nearest], SWING_A);
    endfunction

    function automatic real level_b(input real t);
        int nearest = 0;
        for (int i = 1; i < 3; i++)
            if ($abs(t - b_edges[i]) < $abs(t - b_edges[nearest])) nearest = i;
        return ramp(t, b_edges[nearest], b_rises[nearest], SWING_B);
    endfunction

    always @(a) begin
        a_edges[0] = a_edges[1]; a_rises[0] = a_rises[1];
        a_edges[1] = a_edges[2]; a_rises[1] = a_rises[2];
        a_edges[2] = $realtime / PS; a_rises[2] = a;
    end

    always @(b) begin
        b_edges[0] = b_edges[1]; b_rises[0] = b_rises[1];
        b_edges[1] = b_edges[2]; b_rises[1] = b_rises[2];
        b_edges[2] = $realtime / PS; b_rises[2] = b;
    end

    // ==========================================================================
    // Timing noise
    // ==========================================================================
    // Estimate from .noise of the gain chain, referred to the pads as time. It is
    // drawn once for each decision from a seeded normal distribution.
    integer seed = SEED;

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ==========================================================================
    // Decision
    // ==========================================================================
    // The gain chain holds gain times the pads' difference, each pad seen through
    // its own path delay, and saturates at swing_v. The latch decides at the
    // decision instant, shifted toward its last decision by the hysteresis, and
    // regenerates a small input for tau_ps times ln(swing_v / |v|) more.
    bit  held = 0;
    real instant, difference, input_v, regeneration;

    initial q = 1'b0;

    always @(posedge b) begin
        instant = $realtime / PS + strobe_ps;
        #((strobe_ps) * PS);

        difference = level_a(instant - delay_a_ps + noise_ps * normal())
                   - level_b(instant - delay_b_ps);
        input_v = gain * (difference + offset_v);
        if (input_v > swing_v)  input_v = swing_v;
        if (input_v < -swing_v) input_v = -swing_v;
        input_v += latch_offset_v + (held ? hysteresis_v : -hysteresis_v);

        held = input_v > 0.0;
        regeneration = ($abs(input_v) >= swing_v) ? 0.0
                     : tau_ps * $ln(swing_v / ($abs(input_v) + 1.0e-12 * swing_v));
        q <= #((clkq_ps - strobe_ps + regeneration) * PS) held;
    end

endmodule
