// Successive-approximation trim controller for the OTA's load-balance DAC.
// A search starts when START is seen to rise at a TRIM_CLK edge while idle; one
// set-up cycle lets the parked regulator settle, then five decision cycles set the
// code MSB first, keeping a trial bit when COMP is high. At the end TRIM falls, DONE
// rises and RESULT holds the code until the next search or reset. CODE is the trial
// code during the search and the production code PCODE otherwise.

module trim_sar (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       COMP,
    input  logic [4:0] PCODE,
    output logic       TRIM,
    output logic       DONE,
    output logic [4:0] CODE,
    output logic [4:0] RESULT
);

    logic       start_seen;
    logic       setup;
    logic [2:0] bit_index;
    logic [4:0] trial;

    // START is taken on its rising edge only, so a tester that holds it high
    // past DONE does not restart the search
    wire start_rise = START && !start_seen;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            start_seen <= 1'b0;
            TRIM       <= 1'b0;
            DONE       <= 1'b0;
            setup      <= 1'b0;
            bit_index  <= 3'd4;
            trial      <= 5'b10000;
            RESULT     <= 5'b00000;
        end else begin
            start_seen <= START;

            if (!TRIM) begin
                if (start_rise) begin
                    TRIM      <= 1'b1;
                    DONE      <= 1'b0;
                    setup     <= 1'b1;
                    bit_index <= 3'd4;
                    trial     <= 5'b10000;
                    RESULT    <= 5'b00000;
                end
            end else if (setup) begin
                setup <= 1'b0;
            end else begin
                trial[bit_index] <= COMP;
                if (bit_index == 3'd0) begin
                    TRIM   <= 1'b0;
                    DONE   <= 1'b1;
                    RESULT <= {trial[4:1], COMP};
                end else begin
                    trial[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                end
            end
        end
    end

    assign CODE = TRIM ? trial : PCODE;

endmodule
