// ------------------------------------------------------------------------------
// beat_trigger.sv    Armed falling-edge trigger with hold-off
// ------------------------------------------------------------------------------

module beat_trigger #(
    parameter int K       = 4,
    parameter int HOLDOFF = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic beat,
    output logic fall
);

    logic         sample;
    logic [K-1:0] high_run;
    logic         blocked;
    logic         accept;

    // Sample and high run
    // high_run[i] is set once the last i+1 samples were all high, so
    // high_run[K-1] arms the trigger whatever the value of K.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample   <= 1'b0;
            high_run <= '0;
        end else begin
            sample   <= beat;
            high_run <= K'({high_run, 1'b1}) & {K{sample}};
        end
    end

    assign accept = ~sample & high_run[K-1] & ~blocked;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) fall <= 1'b0;
        else        fall <= accept;
    end

    // Hold-off
    // The cycle right after an accepted fall is already rejected by the
    // high run, so the blocked flag only has to cover the HOLDOFF-1 cycles
    // after it. A token shifted along a chain clears the flag.
    if (HOLDOFF < 2) begin : g_no_holdoff
        assign blocked = 1'b0;
    end else begin : g_holdoff
        logic [HOLDOFF-2:0] token;

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                token    <= '0;
                blocked  <= 1'b0;
            end else begin
                token    <= (HOLDOFF - 1)'({token, fall});
                blocked  <= fall | (blocked & ~token[HOLDOFF-2]);
            end
        end
    end

endmodule
