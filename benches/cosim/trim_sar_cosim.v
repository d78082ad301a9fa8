// One input and one output vector around trim_sar for ngspice's d_cosim. Its
// shim maps the instance's list positions to vector bits, MSB first.
module trim_sar_cosim (
    input  wire [8:0]  din,   // CLK RST_N START COMP PCODE[4:0]
    output wire [11:0] dout   // TRIM DONE CODE[4:0] RESULT[4:0]
);

    trim_sar sar (
        .CLK   (din[8]),
        .RST_N (din[7]),
        .START (din[6]),
        .COMP  (din[5]),
        .PCODE (din[4:0]),
        .TRIM  (dout[11]),
        .DONE  (dout[10]),
        .CODE  (dout[9:5]),
        .RESULT(dout[4:0])
    );

endmodule
