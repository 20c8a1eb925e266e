//------------------------------------------------------------------------------
// notch_cal_cosim.sv  Single-vector wrapper of notch_cal for d_cosim
//------------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim maps element 0 of each bracketed list to the most significant bit.
module notch_cal_cosim (
    input  logic [10:0] din,
    output logic [16:0] dout
);

    notch_cal cal (
        .clk       (din[10]),
        .rst_n     (din[9]),
        .cmp       (din[8]),
        .track_en  (din[7]),
        .ovr_en    (din[6]),
        .ovr_code  (din[5:0]),
        .core_code (dout[16:11]),
        .rep_code  (dout[10:5]),
        .rep_rst   (dout[4]),
        .chop      (dout[3]),
        .inen      (dout[2]),
        .strobe    (dout[1]),
        .done      (dout[0])
    );

endmodule
