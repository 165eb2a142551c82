// d_cosim wrapper: one input vector {TM, TCK, CMP}, one output vector
// {DONE, TDO, PRESET, SAR[4:0]}, because vlnggen reorders separate ports.
module trim_cosim (
    input  wire [2:0] din,
    output wire [7:0] dout
);

    trim_sar search (
        .tck    (din[1]),
        .tm     (din[2]),
        .cmp    (din[0]),
        .preset (dout[5]),
        .sar    (dout[4:0]),
        .tdo    (dout[6]),
        .done   (dout[7])
    );

endmodule
