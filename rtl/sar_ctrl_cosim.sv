// ---------------------------------------------------------------------------
// sar_ctrl_cosim.sv    sar_ctrl with flat vectors for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

// d_cosim maps the first bit of an instance list to the vector MSB.
module sar_ctrl_cosim (
    input  logic [11:0] din,
    output logic [26:0] dout
);

    sar_ctrl core (
        .clk         (din[11]),
        .rst_n       (din[10]),
        .win_done    (din[9]),
        .cap_hs      (din[8]),
        .cap_ls      (din[7]),
        .comp        (din[6]),
        .trim_offset (din[5:0]),
        .arm         (dout[26]),
        .transfer    (dout[25]),
        .dac         (dout[24:17]),
        .offset      (dout[16:11]),
        .strobe_en   (dout[10]),
        .code        (dout[9:2]),
        .valid       (dout[1]),
        .lost        (dout[0])
    );

endmodule
