// trim_sar searching on the real-number model's comparator decision
`timescale 1ns / 1ps

module sar_bench;

    localparam int HALF_PERIOD = 500;
    localparam int SEARCH_CYCLES = 7;      // start seen, set-up, five decisions
    localparam int CYCLE_LIMIT = 12;
    localparam int HELD_CYCLES = 8;
    localparam int STOP_CYCLES = 20;
    localparam int BENCH_LIMIT = 20000;
    localparam int NO_STOP = -1;

    logic       reference = 1'b0;
    logic       clock_on = 1'b1;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       comp = 1'b0;
    logic [4:0] pcode = 5'd0;
    logic       trim, done;
    logic [4:0] code, result;

    real vos_mv = 0.0;
    real temp_c = 27.0;
    real no_offset_mv = 0.0;
    real residual_mv, low_mv, high_mv;
    logic decision;

    int checks = 0;
    int failures = 0;
    int reference_cycles = 0;
    int changes = 0;
    bit watching = 1'b0;

    trim_sar dut (.CLK(clk), .RST_N(rst_n), .START(start), .COMP(comp), .PCODE(pcode),
                  .TRIM(trim), .DONE(done), .CODE(code), .RESULT(result));

    brace_rail_model model (.vos_mv(vos_mv), .temp_c(temp_c), .trim(trim), .code(code),
                            .comp(decision), .residual_mv(residual_mv));

    // DAC rulers: run-mode residual at both ends of the code range with no offset
    brace_rail_model ruler_low (.vos_mv(no_offset_mv), .temp_c(temp_c), .trim(1'b0), .code(5'd0),
                                .comp(), .residual_mv(low_mv));
    brace_rail_model ruler_high (.vos_mv(no_offset_mv), .temp_c(temp_c), .trim(1'b0), .code(5'd31),
                                 .comp(), .residual_mv(high_mv));

    // clock, held at its level while clock_on is low
    always #HALF_PERIOD reference = ~reference;
    always @(reference) if (clock_on) clk = reference;

    // The StrongARM strobes on the falling edge of TRIM_CLK and its SR latch holds the
    // decision until the next strobe, so COMP takes the model's decision only at that edge.
    always @(negedge clk) comp <= decision;

    always @(trim, done, code, result) if (watching) changes++;

    always @(posedge reference) begin
        reference_cycles++;
        if (reference_cycles > BENCH_LIMIT) begin
            check(1'b0, $sformatf("bench time-out after %0d clock cycles", BENCH_LIMIT));
            report();
            $finish;
        end
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic report();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
    endtask

    // trial code while bit b is tried, the bits above it already decided
    function automatic logic [4:0] trial_code(input int expected, input int b);
        return ((expected >> (b + 1)) << (b + 1)) | (1 << b);
    endfunction

    // Inputs change in the middle of the low phase and outputs are read in the middle of
    // the high phase, so neither races a clock edge of either polarity.
    task automatic drive_point();
        @(negedge clk);
        #(HALF_PERIOD / 2);
    endtask

    task automatic sample_point();
        @(posedge clk);
        #(HALF_PERIOD / 2);
    endtask

    // stop the clock at its present level, with START moved about meanwhile
    task automatic stop_clock(input string label);
        logic [11:0] outputs_held;
        logic        start_before;
        outputs_held = {trim, done, code, result};
        start_before = start;
        changes = 0;
        watching = 1'b1;
        clock_on = 1'b0;
        repeat (STOP_CYCLES / 2) @(posedge reference);
        start = !start_before;
        repeat (2) @(posedge reference);
        start = start_before;
        repeat (STOP_CYCLES / 2) @(posedge reference);
        #(HALF_PERIOD / 2);
        check(changes == 0 && {trim, done, code, result} === outputs_held,
              $sformatf("outputs moved while the clock was stopped, %s", label));
        watching = 1'b0;
        clock_on = 1'b1;
    endtask

    // One search for an offset placed at position (in steps from the centre of the expected
    // code's bin). stop_cycle stops the clock in the high phase after that rising edge
    // (stop_high) or in the low phase after it, where cycle 0 is the low phase in which START
    // rises. With start_pulse, START is a one-cycle pulse and rises again during the search,
    // which must not matter.
    task automatic search(input int expected, input real position, input real temp,
                          input int stop_cycle, input bit stop_high, input bit start_pulse,
                          input bit judge_residual);
        int    cycle;
        int    bit_tried;
        bit    searching;
        bit    trials_ok;
        bit    held_ok;
        real   step_mv;
        string label;

        drive_point();
        temp_c = temp;
        pcode = ~expected[4:0];
        #1;
        step_mv = (high_mv - low_mv) / 31.0;
        vos_mv = -(low_mv + step_mv * (expected + position));
        label = $sformatf("code %0d at %0.2f steps from its centre, %0.0f C", expected, position, temp);
        start = 1'b1;
        if (stop_cycle == 0 && !stop_high) stop_clock(label);

        // search
        searching = 1'b0;
        trials_ok = 1'b1;
        for (cycle = 1; cycle <= CYCLE_LIMIT; cycle++) begin
            sample_point();
            if (cycle == 1) check(trim === 1'b1 && done === 1'b0,
                                  $sformatf("TRIM did not rise or DONE did not fall at START, %s", label));
            if (trim === 1'b1) searching = 1'b1;
            bit_tried = cycle <= 2 ? 4 : 6 - cycle;
            if (done !== 1'b1 && bit_tried >= 0 && code !== trial_code(expected, bit_tried))
                trials_ok = 1'b0;
            if (cycle == stop_cycle && stop_high) stop_clock(label);
            if (searching && done === 1'b1) break;

            drive_point();
            if (start_pulse && cycle == 1) start = 1'b0;
            if (start_pulse && cycle == 3) start = 1'b1;
            if (cycle == stop_cycle && !stop_high) stop_clock(label);
        end
        check(trials_ok, $sformatf("trial codes out of order, %s", label));

        if (!searching || done !== 1'b1) begin
            check(1'b0, $sformatf("no search or no DONE within %0d cycles, %s", CYCLE_LIMIT, label));
            start = 1'b0;
            repeat (CYCLE_LIMIT) sample_point();
            return;
        end

        // result
        check(cycle == SEARCH_CYCLES, $sformatf("DONE after %0d cycles, %s", cycle, label));
        check(trim === 1'b0, $sformatf("TRIM still high at DONE, %s", label));
        check(result === expected[4:0], $sformatf("RESULT %b, %s", result, label));
        check(code === pcode, $sformatf("CODE %b with PCODE %b after TRIM fell, %s", code, pcode, label));

        // the found code as the production code, in run mode
        drive_point();
        pcode = result;
        sample_point();
        if (judge_residual)
            check(residual_mv <= step_mv / 2.0 && residual_mv >= -step_mv / 2.0,
                  $sformatf("residual %0.4f mV at a step of %0.4f mV, %s", residual_mv, step_mv, label));

        // START held high past DONE
        held_ok = 1'b1;
        repeat (HELD_CYCLES) begin
            sample_point();
            if (!(trim === 1'b0 && done === 1'b1 && result === expected[4:0] && code === pcode))
                held_ok = 1'b0;
        end
        check(held_ok, $sformatf("START held high past DONE changed the outputs, %s", label));

        drive_point();
        start = 1'b0;
        repeat (2) sample_point();
        check(trim === 1'b0 && done === 1'b1 && result === expected[4:0],
              $sformatf("RESULT lost after START fell, %s", label));
    endtask

    // reset in the middle of a search, START low before the release
    task automatic reset_during_search();
        drive_point();
        pcode = 5'b01101;
        vos_mv = 0.0;
        start = 1'b1;
        repeat (4) sample_point();
        drive_point();
        rst_n = 1'b0;
        start = 1'b0;
        #1;
        check(trim === 1'b0 && done === 1'b0 && result === 5'd0 && code === pcode,
              "reset during a search left TRIM, DONE, RESULT or CODE");
        repeat (2) drive_point();
        rst_n = 1'b1;
        repeat (3) sample_point();
        check(trim === 1'b0 && done === 1'b0 && code === pcode, "controller not idle after reset");
    endtask

    initial begin : main
        static real positions [3] = '{-0.45, 0.0, 0.45};
        static real temps [3] = '{27.0, -40.0, 105.0};

        repeat (2) drive_point();
        rst_n = 1'b1;

        // every code at three places in its bin, each at another temperature
        for (int place = 0; place < 3; place++)
            for (int target = 0; target < 32; target++)
                search(target, positions[place] + 0.04 * ((target % 3) - 1), temps[(target + place) % 3],
                       NO_STOP, 1'b0, target % 4 == 3, 1'b1);

        // offsets beyond the range end at the end codes
        search(0, -3.0, 27.0, NO_STOP, 1'b0, 1'b0, 1'b0);
        search(31, 3.0, 27.0, NO_STOP, 1'b0, 1'b0, 1'b0);

        // clock stopped in every phase of a search
        for (int cycle = 1; cycle <= SEARCH_CYCLES; cycle++) begin
            search((cycle * 9 + 4) % 32, 0.2, 27.0, cycle, 1'b1, 1'b0, 1'b1);
            search((cycle * 13 + 1) % 32, -0.3, 27.0, cycle - 1, 1'b0, 1'b0, 1'b1);
        end

        reset_during_search();
        search(21, 0.1, 27.0, NO_STOP, 1'b0, 1'b0, 1'b1);

        report();
        $finish;
    end

endmodule
