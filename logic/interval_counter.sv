// ------------------------------------------------------------------------------
// interval_counter.sv    Prescaled Johnson counter and decoder
// ------------------------------------------------------------------------------

module interval_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       count,
    output logic       full,
    output logic [6:0] value,
    output logic       overflow
);

    // Digit sizes
    // The low digit counts eight states, the high digit sixteen, so the
    // binary count is the two decoded digits side by side.
    localparam int LOW_WIDTH   = 4;
    localparam int HIGH_WIDTH  = 8;
    localparam int LOW_STATES  = 2 * LOW_WIDTH;
    localparam int HIGH_STATES = 2 * HIGH_WIDTH;
    localparam int LIMIT       = 100;
    localparam int LIMIT_HIGH  = LIMIT / LOW_STATES;
    localparam int LIMIT_LOW   = LIMIT % LOW_STATES;

    logic [LOW_WIDTH-1:0]    low;
    logic [HIGH_WIDTH-1:0]   high;
    logic [1:0]              carry;
    logic [LOW_STATES-1:0]   low_state,  low_state_q;
    logic [HIGH_STATES-1:0]  high_state, high_state_q;
    logic [2:0]              low_binary;
    logic [3:0]              high_binary;

    function automatic logic [HIGH_STATES-1:0] members(input int bit_index);
        logic [HIGH_STATES-1:0] mask;
        for (int i = 0; i < HIGH_STATES; i++) mask[i] = 1'((i >> bit_index) & 1);
        return mask;
    endfunction

    johnson_states #(.WIDTH(LOW_WIDTH))  u_low_states  (.johnson(low),  .state(low_state));
    johnson_states #(.WIDTH(HIGH_WIDTH)) u_high_states (.johnson(high), .state(high_state));

    // Digits
    // The carry is registered, so the high digit steps one cycle after the
    // low digit wraps. The decoder waits for it after the count stops. full
    // marks a count of LIMIT seen while still counting, which no valid count
    // reaches. Because of the late carry, LIMIT must not be a multiple of
    // eight. The carry is held in two equal registers, one for each half of
    // the high digit, because a single register missed the slow corner on
    // its fanout.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low   <= '0;
            high  <= '0;
            full  <= 1'b0;
        end else begin
            if (clear)      low <= '0;
            else if (count) low <= {low[LOW_WIDTH-2:0], ~low[LOW_WIDTH-1]};

            if (clear) begin
                high <= '0;
            end else begin
                if (carry[0]) high[HIGH_WIDTH/2-1:0] <= {high[HIGH_WIDTH/2-2:0], ~high[HIGH_WIDTH-1]};
                if (carry[1]) high[HIGH_WIDTH-1:HIGH_WIDTH/2] <= high[HIGH_WIDTH-2:HIGH_WIDTH/2-1];
            end

            full  <= ~clear & count & low_state[LIMIT_LOW] & high_state[LIMIT_HIGH];
        end
    end

    // keep stops synthesis from merging the two carry registers
    for (genvar g = 0; g < 2; g++) begin : g_carry
        (* keep *) always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) carry[g] <= 1'b0;
            else        carry[g] <= ~clear & count & low_state[LOW_STATES-1];
    end

    // Decoder, one-hot stage
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low_state_q  <= '0;
            high_state_q <= '0;
        end else begin
            low_state_q  <= low_state;
            high_state_q <= high_state;
        end
    end

    // Decoder, binary stage
    // Each binary bit is the OR of the one-hot states whose index has it set.
    // overflow flags a value above LIMIT, which a missed D1 fall can leave.
    for (genvar b = 0; b < 3; b++) begin : g_low_binary
        localparam logic [LOW_STATES-1:0] MEMBERS = LOW_STATES'(members(b));
        assign low_binary[b] = |(low_state_q & MEMBERS);
    end

    for (genvar b = 0; b < 4; b++) begin : g_high_binary
        localparam logic [HIGH_STATES-1:0] MEMBERS = members(b);
        assign high_binary[b] = |(high_state_q & MEMBERS);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            value    <= '0;
            overflow <= 1'b0;
        end else begin
            value    <= {high_binary, low_binary};
            overflow <= (high_state_q[LIMIT_HIGH] & (|low_state_q[LOW_STATES-1:LIMIT_LOW+1]))
                        | (|high_state_q[HIGH_STATES-1:LIMIT_HIGH+1]);
        end
    end

endmodule
