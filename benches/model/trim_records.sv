// trim_sar searching against the model over the offset span and over random offset draws,
// for the records that are too long for transistors. One line per search goes to the CSV.
`timescale 1ns / 1ps

module trim_records #(
    parameter real    STEP_MV         = 1.25,
    parameter real    STEP_TC         = 0.0,
    parameter real    TEMP_REF_C      = 27.0,
    parameter real    TRIM_STEP_RATIO = 1.0,
    parameter real    HALF_STEPS      = 0.5,
    parameter real    VOS_SYS_MV      = 0.0,    // the corner's own offset, from the model bench
    parameter real    SPAN_MV         = 20.0,
    parameter real    SWEEP_STEP_MV   = 0.05,
    parameter real    SIGMA_MV        = 1.0,
    parameter integer DRAWS           = 0,
    parameter integer SEED            = 1
);

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       decision, comp = 1'b0;
    logic       trim, done;
    logic [4:0] code, result;
    real        vos, trial_residual, residual;
    integer     out, searches = 0, passed = 0;
    integer     seed = SEED;
    real        largest = 0.0;

    trim_sar sar (.CLK(clk), .RST_N(rst_n), .START(start), .COMP(comp), .PCODE(result),
                  .TRIM(trim), .DONE(done), .CODE(code), .RESULT(result));

    brace_rail_model #(.STEP_MV(STEP_MV), .STEP_TC(STEP_TC), .TEMP_REF_C(TEMP_REF_C),
                       .TRIM_STEP_RATIO(TRIM_STEP_RATIO), .HALF_STEPS(HALF_STEPS))
        searching (.vos_mv(vos), .temp_c(TEMP_REF_C), .trim(trim), .code(code),
                   .comp(decision), .residual_mv(trial_residual));

    // the regulator in run mode with the found code on PCODE
    brace_rail_model #(.STEP_MV(STEP_MV), .STEP_TC(STEP_TC), .TEMP_REF_C(TEMP_REF_C),
                       .TRIM_STEP_RATIO(TRIM_STEP_RATIO), .HALF_STEPS(HALF_STEPS))
        running (.vos_mv(vos), .temp_c(TEMP_REF_C), .trim(1'b0), .code(result),
                 .comp(), .residual_mv(residual));

    always #500 clk = ~clk;

    // the comparator strobes on the falling edge and its latch holds to the next one
    always @(negedge clk) comp <= decision;

    task automatic search(input real offset);
        integer cycles;
        vos = offset;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (!done && cycles < 20) begin
            @(negedge clk);
            cycles++;
        end
        if (!done) begin
            $display("FAIL no DONE within 20 cycles at %.3f mV", offset);
            $finish;
        end
        #1;
        searches++;
        if (residual <= 1.5 && residual >= -1.5) passed++;
        if (residual > largest) largest = residual;
        if (-residual > largest) largest = -residual;
        $fdisplay(out, "%.4f,%0d,%.4f", offset, result, residual);
    endtask

    initial begin
        string path;
        real offset, draw;
        if (!$value$plusargs("csv=%s", path)) begin
            $display("FAIL no +csv=FILE");
            $finish;
        end
        out = $fopen(path, "w");
        $fdisplay(out, "vos_mv,code,residual_mv");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        if (DRAWS == 0) begin
            for (offset = -SPAN_MV; offset <= SPAN_MV + 1e-9; offset += SWEEP_STEP_MV)
                search(VOS_SYS_MV + offset);
        end else begin
            // normal draws in microvolts, with a fixed seed
            repeat (DRAWS) begin
                draw = $dist_normal(seed, 0, $rtoi(SIGMA_MV * 1000.0)) / 1000.0;
                search(VOS_SYS_MV + draw);
            end
        end

        $fclose(out);
        $display("searches = %0d", searches);
        $display("worst_residual_mv = %.4f", largest);
        $display("within_1p5mv = %0d", passed);
        $finish;
    end

endmodule
