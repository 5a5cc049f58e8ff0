// Controller wrapper for d_cosim

// One input and one output vector, because vlnggen does not keep the order of
// separate ports. A d_cosim instance lists each vector from its top bit down:
// [pd_in rst_n tlatch tdi tck] and
// [pdb pd trimb5 .. trimb0 trim5 .. trim0 tdo selb6 .. selb0 sel6 .. sel0].
module ctrl_cosim (
    input  wire [4:0]  din,
    output wire [28:0] dout
);

    sisbar_ctrl controller (
        .TCK    (din[0]),
        .TDI    (din[1]),
        .TLATCH (din[2]),
        .RST_N  (din[3]),
        .PD_IN  (din[4]),
        .SEL    (dout[6:0]),
        .SELB   (dout[13:7]),
        .TDO    (dout[14]),
        .TRIM   (dout[20:15]),
        .TRIMB  (dout[26:21]),
        .PD     (dout[27]),
        .PDB    (dout[28])
    );

endmodule
