// One input and one output vector around trim_sar for ngspice's d_cosim. Its
// shim maps the instance's list positions to vector bits, MSB first.
module trim_sar_cosim (
    input  wire [8:0]  din,   // CLK RST_N START COMP PCODE[4:0]
    output wire [11:0] dout   // TRIM DONE CODE[4:0] RESULT[4:0]
);

    wire [11:0] sar_out;

    trim_sar sar (
        .CLK   (din[8]),
        .RST_N (din[7]),
        .START (din[6]),
        .COMP  (din[5]),
        .PCODE (din[4:0]),
        .TRIM  (sar_out[11]),
        .DONE  (sar_out[10]),
        .CODE  (sar_out[9:5]),
        .RESULT(sar_out[4:0])
    );

    // The shim keeps the last outputs it sent in a static table that outlives
    // a reset between analyses, and sends a bit only when it differs from that
    // table, while XSPICE restarts every output at 0. Holding the outputs at 0
    // during the bench's reset pulse makes every high bit a change again.
    assign dout = din[7] ? sar_out : 12'b0;

endmodule
