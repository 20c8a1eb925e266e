//------------------------------------------------------------------------------
// notch_cal_cosim.sv  Single-vector wrapper of notch_cal for d_cosim
//------------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim maps element 0 of each bracketed list to the most significant bit.
module notch_cal_cosim (
    input  logic [2:0]  din,
    output logic [10:0] dout
);

    notch_cal cal (
        .clk      (din[2]),
        .rst_n    (din[1]),
        .cmp      (din[0]),
        .code     (dout[10:5]),
        .rep_rst  (dout[4]),
        .chop     (dout[3]),
        .inen     (dout[2]),
        .strobe   (dout[1]),
        .done     (dout[0])
    );

endmodule
