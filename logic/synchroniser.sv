// ------------------------------------------------------------------------------
// synchroniser.sv    Two-flip-flop level synchroniser
// ------------------------------------------------------------------------------

module synchroniser (
    input  logic clk,
    input  logic rst_n,
    input  logic level,
    output logic level_sync
);

    logic stage;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage      <= 1'b0;
            level_sync <= 1'b0;
        end else begin
            stage      <= level;
            level_sync <= stage;
        end
    end

endmodule
