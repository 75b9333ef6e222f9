// ------------------------------------------------------------------------------
// timeout_timer.sv    LFSR timer with pipelined terminal match
// ------------------------------------------------------------------------------

module timeout_timer #(
    parameter int CYCLES = 295
) (
    input  logic clk,
    input  logic rst_n,
    input  logic [2:0] clear,
    output logic       expired
);

    localparam logic [8:0] SEED = 9'h001;

    // Feedback x^9 + x^5 + 1, period 511
    function automatic logic [8:0] advance(input logic [8:0] state);
        return {state[7:0], state[8] ^ state[4]};
    endfunction

    function automatic logic [8:0] state_after(input int steps);
        logic [8:0] state;
        state = SEED;
        for (int i = 0; i < steps; i++) state = advance(state);
        return state;
    endfunction

    // The LFSR runs freely from clear, and expired pulses CYCLES cycles
    // after the clear pulse and every 511 cycles after that. The state is
    // matched in two registered steps, so the target is the state three
    // steps short of CYCLES.
    localparam logic [8:0] TARGET = state_after(CYCLES - 3);

    logic [8:0] lfsr;
    logic [2:0] match;

    // clear comes as three equal copies, one for each three-bit group and its
    // match, to keep the fanout of each within reach of the slow corner.
    logic [8:0] next;

    assign next = advance(lfsr);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr    <= SEED;
            match   <= '0;
            expired <= 1'b0;
        end else begin
            for (int g = 0; g < 3; g++)
                lfsr[3*g +: 3] <= clear[g] ? SEED[3*g +: 3] : next[3*g +: 3];

            match[0] <= ~clear[0] & (lfsr[2:0] == TARGET[2:0]);
            match[1] <= ~clear[1] & (lfsr[5:3] == TARGET[5:3]);
            match[2] <= ~clear[2] & (lfsr[8:6] == TARGET[8:6]);
            expired  <= ~clear[2] & (&match);
        end
    end

endmodule
