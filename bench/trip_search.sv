// ----------------------------------------------------------------------
// trip_search.sv  Parallel successive search of comparator trip points
// ----------------------------------------------------------------------
module trip_search #(
    parameter int COUNT = 14,
    parameter int BITS  = 8
) (
    input  logic                      clk,
    input  logic                      run,
    input  logic [COUNT-1:0]          decision,
    output logic [COUNT-1:0][BITS-1:0] code,
    output logic                      finished
);

    localparam logic [BITS-1:0] MID = BITS'(1) << (BITS - 1);

    logic [$clog2(BITS)-1:0] bit_index;
    logic [BITS-1:0]         trial;
    logic [BITS-1:0]         next_trial;

    assign trial      = BITS'(1) << bit_index;
    assign next_trial = trial >> 1;

    // A high decision means the trial input is above the trip point, so
    // the trial bit is cleared. The search ends below the trip point by
    // less than one step.
    always_ff @(posedge clk) begin
        if (!run) begin
            bit_index <= $clog2(BITS)'(BITS - 1);
            finished  <= 1'b0;
            for (int m = 0; m < COUNT; m++)
                code[m] <= MID;
        end else if (!finished) begin
            for (int m = 0; m < COUNT; m++)
                code[m] <= (code[m] & ~trial) | (decision[m] ? '0 : trial) | next_trial;
            if (bit_index == 0)
                finished <= 1'b1;
            else
                bit_index <= bit_index - 1'b1;
        end
    end

endmodule
