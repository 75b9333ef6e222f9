// ------------------------------------------------------------------------------
// power_tb.sv    Gate-level activity of one 200 ps measurement
// ------------------------------------------------------------------------------

`timescale 1ps/1fs

module power_tb;

    // ==========================================================================
    // Drive plan
    // ==========================================================================
    // CLK edges are counted from 1. A beat is low for LOW_RUN edges from its
    // in-phase fall and high for the rest of its BEAT edges. D1 falls INTERVAL
    // edges after D2, the count of a 200 ps interval at 9.90 ps a step. START
    // rises seven edges before the D2 fall that begins the count, as in the
    // whole-circuit bench.
    localparam realtime CLK_PERIOD = 990.099;
    localparam int      BEAT       = 101;
    localparam int      LOW_RUN    = 51;
    localparam int      INTERVAL   = 20;
    localparam int      D2_FALL    = 70;
    localparam int      RESET_EDGE = 3;
    localparam int      START_EDGE = 63;
    localparam int      EDGE_LIMIT = 200;

    // ==========================================================================
    // Netlist under test
    // ==========================================================================
    logic       CLK   = 1'b0;
    logic       RST_N = 1'b0;
    logic       START = 1'b0;
    logic       D1    = 1'b0;
    logic       D2    = 1'b0;
    logic       D3    = 1'b1;
    wire  [6:0] N;
    wire        POL;
    wire        DONE;
    wire        ERR;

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
    string   vcd;
    int      edge_index = 0;
    realtime window_start;

    function automatic logic beat(int index, int fall);
        int position;
        position = (index - fall) % BEAT;
        if (position < 0) position += BEAT;
        beat = position >= LOW_RUN;
    endfunction

    always #(CLK_PERIOD / 2) CLK = ~CLK;

    // Inputs change half a period after the rising edge, in the middle of the
    // period as the detectors drive them.
    always @(posedge CLK) begin
        edge_index++;
        #(CLK_PERIOD / 2);
        D1 = beat(edge_index, D2_FALL + INTERVAL);
        D2 = beat(edge_index, D2_FALL);
        if (edge_index == RESET_EDGE) RST_N = 1'b1;
        if (edge_index == START_EDGE) begin
            $dumpfile(vcd);
            $dumpvars(0, dut);
            window_start = $realtime;
            START = 1'b1;
        end
        if (edge_index == EDGE_LIMIT) begin
            $display("power_tb: no DONE within %0d edges", EDGE_LIMIT);
            $fatal(1);
        end
    end

    // ==========================================================================
    // One measurement, START to DONE
    // ==========================================================================
    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("power_tb: no +vcd=FILE given");
            $fatal(1);
        end
        wait (START === 1'b1);
        @(posedge DONE);
        $dumpflush;
        $display("power_tb: N = %0d, POL = %b, ERR = %b, window %.3f ns", N, POL, ERR,
                 ($realtime - window_start) / 1000.0);
        if (N !== INTERVAL || POL !== 1'b1 || ERR !== 1'b0) begin
            $display("power_tb: expected N = %0d, POL = 1, ERR = 0", INTERVAL);
            $fatal(1);
        end
        $finish(0);
    end

endmodule
