// ------------------------------------------------------------------------------
// vernier_logic.sv    Beat processing and edge count
// ------------------------------------------------------------------------------

module vernier_logic #(
    parameter int K       = 4,
    parameter int HOLDOFF = 8,
    parameter int TIMEOUT = 303
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       D1,
    input  logic       D2,
    input  logic       D3,
    output logic [6:0] N,
    output logic       POL,
    output logic       DONE,
    output logic       ERR
);

    // DONE with ERR rises TIMEOUT edges after START is first sampled. The
    // synchronisers, the start pulse, the abort flag and the finish stages
    // take nine of them.
    localparam int TIMER_CYCLES = TIMEOUT - 9;

    logic       rst_n;
    logic       start_sync, start_last, start_pulse, restart;
    logic [2:0] timer_clear;
    logic       counting;
    logic       pol_sync;
    logic       fall1, fall2;
    logic       waiting, running, measuring, begin_count;
    logic       stop, abort, failed;
    logic [4:0] finish;
    logic       pol_capture;
    logic       expired, full, overflow;
    logic [6:0] value;
    logic       err_result;

    // Reset and synchronisers
    reset_sync u_reset (
        .clk      (CLK),
        .rst_n_in (RST_N),
        .rst_n    (rst_n)
    );

    synchroniser u_start_sync (
        .clk        (CLK),
        .rst_n      (rst_n),
        .level      (START),
        .level_sync (start_sync)
    );

    synchroniser u_pol_sync (
        .clk        (CLK),
        .rst_n      (rst_n),
        .level      (D3),
        .level_sync (pol_sync)
    );

    // Beat triggers
    beat_trigger #(.K(K), .HOLDOFF(HOLDOFF)) u_trigger1 (
        .clk   (CLK),
        .rst_n (rst_n),
        .beat  (D1),
        .fall  (fall1)
    );

    beat_trigger #(.K(K), .HOLDOFF(HOLDOFF)) u_trigger2 (
        .clk   (CLK),
        .rst_n (rst_n),
        .beat  (D2),
        .fall  (fall2)
    );

    // Start edge
    // restart is the start pulse one cycle late. It clears the counter,
    // which running cannot reach before then, and halves the load on
    // start_pulse.
    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            start_last  <= 1'b0;
            start_pulse <= 1'b0;
            restart     <= 1'b0;
        end else begin
            start_last  <= start_sync;
            start_pulse <= start_sync & ~start_last;
            restart     <= start_pulse;
        end
    end

    // Copies for the timer and the counter
    // Equal to start_pulse and running, one for each group of loads, so that
    // no register drives more than a few gates at the slow corner. keep stops
    // synthesis from merging them back.
    for (genvar g = 0; g < 3; g++) begin : g_timer_clear
        (* keep *) always_ff @(posedge CLK or negedge rst_n)
            if (!rst_n) timer_clear[g] <= 1'b0;
            else        timer_clear[g] <= start_sync & ~start_last;
    end

    (* keep *) always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) counting <= 1'b0;
        else        counting <= ~start_pulse & ~fall1 & ~expired & ~full & (running | begin_count);

    // Measurement control
    // A D1 fall in the same cycle as the D2 fall that begins the count ends
    // it at once, which gives N = 0. Waiting and running are cleared in the
    // same cycle as stop or abort is decided, so the two can only come
    // together and never one after the other.
    assign measuring   = waiting | running;
    assign begin_count = waiting & fall2;

    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            waiting <= 1'b0;
            running <= 1'b0;
            stop    <= 1'b0;
            abort   <= 1'b0;
            failed  <= 1'b0;
            finish  <= '0;
        end else begin
            waiting <= start_pulse | (waiting & ~fall2 & ~expired);
            running <= ~start_pulse & ~fall1 & ~expired & ~full & (running | begin_count);
            stop    <= ~start_pulse & fall1 & (running | begin_count);
            abort   <= ~start_pulse & measuring & (expired | full);
            failed  <= ~start_pulse & (failed | abort);
            finish  <= start_pulse ? '0 : {finish[3:0], stop | abort};
        end
    end

    // Result stage
    // N is left unmasked when ERR is set, because a mask would add a gate
    // level on seven outputs. ERR qualifies N.
    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            pol_capture <= 1'b0;
            err_result  <= 1'b0;
        end else begin
            if (stop | abort) pol_capture <= pol_sync;
            err_result <= failed | overflow;
        end
    end

    // Counter and timer
    interval_counter u_counter (
        .clk      (CLK),
        .rst_n    (rst_n),
        .clear    (restart),
        .count    (counting),
        .full     (full),
        .value    (value),
        .overflow (overflow)
    );

    timeout_timer #(.CYCLES(TIMER_CYCLES)) u_timer (
        .clk     (CLK),
        .rst_n   (rst_n),
        .clear   (timer_clear),
        .expired (expired)
    );

    // Outputs
    // finish[0] marks the last carry into the high digit, finish[1] the
    // one-hot stage, finish[2] the decoded value and finish[3] the result
    // stage. DONE follows the loaded outputs by one cycle. START clears
    // DONE and ERR only, and N and POL keep the last result until the next
    // one is loaded.
    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            N    <= '0;
            POL  <= 1'b0;
            ERR  <= 1'b0;
            DONE <= 1'b0;
        end else begin
            if (finish[3]) begin
                N   <= value;
                POL <= pol_capture;
            end

            if (start_pulse)    ERR <= 1'b0;
            else if (finish[3]) ERR <= err_result;

            if (start_pulse)    DONE <= 1'b0;
            else if (finish[4]) DONE <= 1'b1;
        end
    end

endmodule
