// ------------------------------------------------------------------------------
// reset_tb.sv    Reset of vernier_logic with the clock stopped
// ------------------------------------------------------------------------------
`timescale 1ps / 1fs

module reset_tb;

    localparam realtime CLK_PERIOD = 990.099;
    localparam int      BEAT       = 101;
    localparam int      HIGH       = 50;
    localparam int      COUNT      = 20;
    localparam int      LIMIT      = 400;

    // ==========================================================================
    // Device under test
    // ==========================================================================
    logic       CLK   = 1'b0;
    logic       RST_N = 1'b1;
    logic       START = 1'b0;
    logic       D1    = 1'b0;
    logic       D2    = 1'b0;
    logic       D3    = 1'b1;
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
    // Clock and beats
    // ==========================================================================
    // D2 falls COUNT cycles before D1, and both change half a period after
    // the clock edge.
    bit clock_run = 1'b0;
    int cycle     = 0;

    always begin
        #(CLK_PERIOD / 2.0);
        if (clock_run) CLK = ~CLK;
    end

    always @(posedge CLK) begin
        cycle++;
        #(CLK_PERIOD / 2.0);
        D1 = (cycle % BEAT) < HIGH;
        D2 = ((cycle + COUNT) % BEAT) < HIGH;
    end

    // ==========================================================================
    // Checks
    // ==========================================================================
    int unknown  = 0;
    int failures = 0;

    // Outputs are taken as single bits. X and Z bits are counted, and a known
    // bit other than its reset value of zero is a failure.
    task automatic check_reset(input string name);
        logic [9:0] outputs;
        int         unknown_bits, wrong_bits;

        outputs      = {N, POL, DONE, ERR};
        unknown_bits = 0;
        wrong_bits   = 0;
        foreach (outputs[i]) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
            else if (outputs[i] !== 1'b0)                   wrong_bits++;
        end
        unknown += unknown_bits;
        if (wrong_bits > 0) begin
            failures++;
            $display("FAIL %s: N = %b, POL = %b, DONE = %b, ERR = %b, expected all zero",
                     name, N, POL, DONE, ERR);
        end
        $display("%s: %0d unknown output bits", name, unknown_bits);
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================
    initial begin
        // Reset before the first clock edge
        #1000;
        RST_N = 1'b0;
        #2000;
        check_reset("reset before the first edge");
        RST_N = 1'b1;
        #1000;

        // One completed result
        clock_run = 1'b1;
        repeat (8) @(posedge CLK);
        #(CLK_PERIOD / 4.0);
        START = 1'b1;
        repeat (LIMIT) begin
            @(posedge CLK);
            if (DONE === 1'b1) break;
        end
        #(CLK_PERIOD / 4.0);
        if (DONE !== 1'b1 || N !== 7'(COUNT) || POL !== 1'b1 || ERR !== 1'b0) begin
            failures++;
            $display("FAIL result before reset: N = %b, POL = %b, DONE = %b, ERR = %b, %s",
                     N, POL, DONE, ERR, $sformatf("expected N = %0d, POL = 1, DONE = 1", COUNT));
        end

        // Reset with the clock stopped after the result
        clock_run = 1'b0;
        #(3 * CLK_PERIOD);
        RST_N = 1'b0;
        #2000;
        check_reset("reset after a result");

        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
