// trim_sar against an ideal comparator: every target code, PCODE at its complement,
// START held high past DONE, and a second START pulse only after START went low.
`timescale 1ns / 1ps

module trim_sar_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [4:0] pcode = 5'd0;
    logic       trim, done;
    logic [4:0] code, result;
    integer     target_x4;   // target offset in quarter steps
    integer     checks = 0;
    integer     failures = 0;

    // keep the trial bit while the trial level, half a step down, lies below the target
    wire comp = (4 * int'(code) - 2) < target_x4;

    trim_sar dut (.CLK(clk), .RST_N(rst_n), .START(start), .COMP(comp), .PCODE(pcode),
                  .TRIM(trim), .DONE(done), .CODE(code), .RESULT(result));

    always #500 clk = ~clk;

    task automatic check(input logic ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s (target %0d/4, result %0d, code %0d)", what, target_x4, result, code);
        end
    endtask

    task automatic search(input integer expected);
        pcode = ~expected[4:0];
        @(negedge clk) start = 1'b1;
        wait (trim == 1'b1);
        check(done == 1'b0, "DONE falls when a search starts");
        wait (done == 1'b1);
        @(negedge clk);
        check(result == expected[4:0], "result");
        check(code == pcode, "code returns to PCODE");
        // START still high: no new search may begin
        repeat (8) @(negedge clk);
        check(!trim && done && result == expected[4:0], "START held high restarts nothing");
        start = 1'b0;
        @(negedge clk);
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        // targets a quarter step either side of each code round to it
        for (integer c = 0; c < 32; c++) begin
            target_x4 = 4 * c + (c % 3) - 1;
            search(c);
        end
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("FAIL time-out");
        $display("0 passed, 1 failed");
        $finish;
    end

endmodule
