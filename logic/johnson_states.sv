// ------------------------------------------------------------------------------
// johnson_states.sv    Johnson counter state to one-hot
// ------------------------------------------------------------------------------

module johnson_states #(
    parameter int WIDTH = 4
) (
    input  logic [WIDTH-1:0]   johnson,
    output logic [2*WIDTH-1:0] state
);

    // Every state of a twisted ring is told apart by two adjacent bits,
    // so each one-hot output is a single two-input gate.
    assign state[0]     = ~johnson[WIDTH-1] & ~johnson[0];
    assign state[WIDTH] =  johnson[WIDTH-1] &  johnson[0];

    for (genvar i = 1; i < WIDTH; i++) begin : g_state
        assign state[i]         =  johnson[i-1] & ~johnson[i];
        assign state[WIDTH + i] = ~johnson[i-1] &  johnson[i];
    end

endmodule
