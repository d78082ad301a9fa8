module sar_bench;
    initial $finish;
endmodule
