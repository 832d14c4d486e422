// ---------------------------------------------------------------------------
// sar_ctrl_cosim.sv    sar_ctrl with flat vectors for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

// d_cosim maps the first bit of an instance list to the vector MSB.
module sar_ctrl_cosim (
    input  logic [10:0] din,
    output logic [25:0] dout
);

    sar_ctrl core (
        .clk         (din[10]),
        .rst_n       (din[9]),
        .win_done    (din[8]),
        .cap_hs      (din[7]),
        .cap_ls      (din[6]),
        .comp        (din[5]),
        .trim_offset (din[4:0]),
        .arm         (dout[25]),
        .transfer    (dout[24]),
        .dac         (dout[23:16]),
        .offset      (dout[15:11]),
        .strobe_en   (dout[10]),
        .code        (dout[9:2]),
        .valid       (dout[1]),
        .lost        (dout[0])
    );

endmodule
