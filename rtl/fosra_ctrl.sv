// ----------------------------------------------------------------------
// fosra_ctrl.sv  Offset calibration and output encoder
// ----------------------------------------------------------------------
module fosra_ctrl #(
    parameter int VOTES = 9
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [7:1]       coarse,
    input  logic [7:1]       fine,
    input  logic [2:0]       code,
    output logic [13:0][4:0] trim,
    output logic             cal,
    output logic             done,
    output logic [5:0]       dout
);

    localparam int VOTE_BITS = $clog2(VOTES + 1);
    localparam int MAJORITY  = VOTES / 2 + 1;

    // -- Decisions of the fourteen comparators -------------------------
    logic [13:0] decision;
    assign decision = {fine, coarse};

    // -- Search sequence ------------------------------------------------
    // The first edge after reset release only arms the search, because the
    // release is asynchronous and the cycle it ends may be short.
    logic                 armed;
    logic [2:0]           bit_index;
    logic [VOTE_BITS-1:0] vote_index;
    logic                 last_vote;

    assign last_vote = (vote_index == VOTE_BITS'(VOTES - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed      <= 1'b0;
            bit_index  <= 3'd4;
            vote_index <= '0;
            cal        <= 1'b1;
            done       <= 1'b0;
        end else if (!armed) begin
            armed <= 1'b1;
        end else if (cal) begin
            if (!last_vote) begin
                vote_index <= vote_index + 1'b1;
            end else begin
                vote_index <= '0;
                if (bit_index == 3'd0) begin
                    cal  <= 1'b0;
                    done <= 1'b1;
                end else begin
                    bit_index <= bit_index - 1'b1;
                end
            end
        end
    end

    // -- Trim codes -----------------------------------------------------
    logic [13:0][VOTE_BITS-1:0] high_votes;

    for (genvar m = 0; m < 14; m++) begin : g_trim
        logic [VOTE_BITS-1:0] votes_now;
        logic                 keep;

        assign votes_now = high_votes[m] + VOTE_BITS'(decision[m]);
        assign keep      = (votes_now >= VOTE_BITS'(MAJORITY));

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                trim[m]       <= 5'd16;
                high_votes[m] <= '0;
            end else if (armed && cal) begin
                if (!last_vote) begin
                    high_votes[m] <= votes_now;
                end else begin
                    high_votes[m]           <= '0;
                    trim[m][bit_index]      <= keep;
                    if (bit_index != 3'd0)
                        trim[m][bit_index - 1'b1] <= 1'b1;
                end
            end
        end
    end

    // -- Conversion -----------------------------------------------------
    // Inputs are registered raw on one edge and encoded on the next, so
    // dout follows the sampled code and fine outputs by two clk rises.
    logic [2:0] code_sample;
    logic [7:1] fine_sample;
    logic [2:0] fine_count;

    always_comb begin
        fine_count = '0;
        for (int j = 1; j <= 7; j++)
            fine_count = fine_count + 3'(fine_sample[j]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_sample <= '0;
            fine_sample <= '0;
            dout        <= '0;
        end else begin
            code_sample <= code;
            fine_sample <= fine;
            if (done)
                dout <= {code_sample, fine_count};
        end
    end

endmodule
