// trim_sar reset with its inputs unknown, at both levels and mixed, under four clock conditions
`timescale 1ns / 1ps

module sar_reset;

    localparam int HALF_PERIOD = 500;
    localparam int PATTERNS = 6;
    localparam int CLOCKS = 4;
    localparam int CASES = PATTERNS * CLOCKS;
    localparam int INPUTS = 7;      // START, COMP, PCODE[4:0]
    localparam int OUTPUTS = 12;    // TRIM, DONE, CODE[4:0], RESULT[4:0]
    localparam int RESET_CYCLES = 6;
    localparam int RUN_CYCLES = 12;

    logic                      reference = 1'b0;
    logic                      rst_n = 1'bx;
    logic                      clocks_free = 1'b0;
    logic [CASES-1:0]          clk;
    logic [CASES*INPUTS-1:0]   inputs;
    wire  [CASES*OUTPUTS-1:0]  outputs;

    int    judged [OUTPUTS];
    int    unknown [OUTPUTS];
    string first_unknown [OUTPUTS];

    // one controller per pair of input pattern and clock condition
    for (genvar i = 0; i < CASES; i++) begin : cases
        trim_sar dut (
            .CLK   (clk[i]),
            .RST_N (rst_n),
            .START (inputs[i * INPUTS + 6]),
            .COMP  (inputs[i * INPUTS + 5]),
            .PCODE (inputs[i * INPUTS +: 5]),
            .TRIM  (outputs[i * OUTPUTS + 11]),
            .DONE  (outputs[i * OUTPUTS + 10]),
            .CODE  (outputs[i * OUTPUTS + 5 +: 5]),
            .RESULT(outputs[i * OUTPUTS +: 5])
        );
    end

    // inputs during reset: {START, COMP, PCODE}
    function automatic logic [INPUTS-1:0] pattern(input int p);
        case (p)
            0:       return 7'bxxxxxxx;
            1:       return 7'b0000000;
            2:       return 7'b1111111;
            3:       return 7'b1010101;
            4:       return 7'b0101010;
            default: return 7'bzx0x1z0;
        endcase
    endfunction

    function automatic string clock_name(input int c);
        case (c)
            0:       return "at X";
            1:       return "low";
            2:       return "high";
            default: return "toggling";
        endcase
    endfunction

    function automatic string output_name(input int b);
        if (b == 11) return "TRIM";
        if (b == 10) return "DONE";
        if (b >= 5) return $sformatf("CODE[%0d]", b - 5);
        return $sformatf("RESULT[%0d]", b);
    endfunction

    // clocks: X, 0, 1 or the reference by condition, or all on the reference
    always #HALF_PERIOD reference = ~reference;

    always @(reference, clocks_free) begin
        for (int i = 0; i < CASES; i++) begin
            case (clocks_free ? 3 : i % CLOCKS)
                0:       clk[i] = 1'bx;
                1:       clk[i] = 1'b0;
                2:       clk[i] = 1'b1;
                default: clk[i] = reference;
            endcase
        end
    end

    task automatic mid_high();
        @(posedge reference);
        #(HALF_PERIOD / 2);
    endtask

    task automatic mid_low();
        @(negedge reference);
        #(HALF_PERIOD / 2);
    endtask

    task automatic apply_patterns();
        for (int i = 0; i < CASES; i++) inputs[i * INPUTS +: INPUTS] = pattern(i / CLOCKS);
    endtask

    task automatic apply_known(input logic start, input logic comp);
        for (int i = 0; i < CASES; i++) inputs[i * INPUTS +: INPUTS] = {start, comp, 5'b10110};
    endtask

    // Icarus 13 gives $isunknown of a bit selected by a variable index as 1 whatever the
    // bit holds, so bits are compared with both levels instead
    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // CODE passes PCODE through outside a search, so while the reset patterns are applied
    // a CODE bit is judged only where its PCODE bit is driven to a level
    task automatic judge(input string when, input bit patterns_applied);
        logic [INPUTS-1:0] applied;
        for (int i = 0; i < CASES; i++) begin
            applied = inputs[i * INPUTS +: INPUTS];
            for (int b = 0; b < OUTPUTS; b++) begin
                if (patterns_applied && b >= 5 && b <= 9 && !known(applied[b - 5])) continue;
                judged[b]++;
                if (!known(outputs[i * OUTPUTS + b])) begin
                    if (unknown[b] == 0)
                        first_unknown[b] = $sformatf("START %b COMP %b PCODE %b, clock %s, %s",
                                                     applied[6], applied[5], applied[4:0],
                                                     clock_name(i % CLOCKS), when);
                    unknown[b]++;
                end
            end
        end
    endtask

    // reset held with the patterns and clock conditions, then released with known inputs
    // and a free clock, through one search
    task automatic reset_round(input string from);
        apply_patterns();
        clocks_free = 1'b0;
        rst_n = 1'b0;
        #1;
        judge({"as reset is asserted ", from}, 1'b1);
        repeat (RESET_CYCLES) begin
            mid_high();
            judge({"in reset ", from}, 1'b1);
        end

        apply_known(1'b0, 1'b0);
        clocks_free = 1'b1;
        repeat (2) mid_low();
        rst_n = 1'b1;
        repeat (2) mid_high();
        judge({"after release ", from}, 1'b0);
        mid_low();
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            apply_known(1'b1, cycle % 3 == 1);
            mid_high();
            judge({"in the search after reset ", from}, 1'b0);
            mid_low();
        end
    endtask

    initial begin : main
        int unknown_outputs;
        int outputs_checked;

        // power-up: flip-flops and RST_N unknown
        apply_patterns();
        repeat (2) mid_low();
        reset_round("from power-up");

        // reset again in the middle of a search
        apply_known(1'b0, 1'b1);
        repeat (2) mid_low();
        apply_known(1'b1, 1'b1);
        repeat (3) mid_low();
        reset_round("during a search");

        unknown_outputs = 0;
        outputs_checked = 0;
        for (int b = OUTPUTS - 1; b >= 0; b--) begin
            if (judged[b] > 0) outputs_checked++;
            if (unknown[b] > 0) begin
                unknown_outputs++;
                $display("FAIL %s unknown in %0d of %0d judgements, first with %s",
                         output_name(b), unknown[b], judged[b], first_unknown[b]);
            end
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("outputs_checked = %0d", outputs_checked);
        $finish;
    end

endmodule
