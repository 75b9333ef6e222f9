// ------------------------------------------------------------------------------
// vernier_cosim.sv    Vector wrapper of vernier_logic for d_cosim
// ------------------------------------------------------------------------------

module vernier_cosim (
    input  logic [5:0] din,
    output logic [9:0] dout
);

    vernier_logic u_logic (
        .CLK   (din[0]),
        .D1    (din[1]),
        .D2    (din[2]),
        .D3    (din[3]),
        .START (din[4]),
        .RST_N (din[5]),
        .N     (dout[6:0]),
        .POL   (dout[7]),
        .DONE  (dout[8]),
        .ERR   (dout[9])
    );

endmodule
