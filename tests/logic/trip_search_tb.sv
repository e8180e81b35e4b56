// ----------------------------------------------------------------------
// trip_search_tb.sv  Self-checking testbench of the trip-point search
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module trip_search_tb;

    logic              clk = 1'b0;
    logic              run = 1'b0;
    logic [13:0]       decision;
    logic [13:0][7:0]  code;
    logic              finished;

    // trip points in code steps, each between two codes
    real trip [14] = '{0.5, 254.5, 127.5, 128.5, 3.5, 200.5, 77.5, 12.5, 250.5, 100.5, 129.5, 64.5, 191.5, 1.5};

    int passed = 0;
    int failed = 0;

    trip_search #(.COUNT(14), .BITS(8)) dut (.clk, .run, .decision, .code, .finished);

    always #5 clk = ~clk;

    // a comparator decides on the code applied during the cycle before the edge
    always_comb
        for (int m = 0; m < 14; m++)
            decision[m] = (real'(code[m]) > trip[m]);

    task automatic search(string label);
        run = 1'b0;
        repeat (2) @(posedge clk);
        #1 run = 1'b1;
        repeat (9) @(posedge clk);
        #1;
        if (finished) passed++;
        else begin
            failed++;
            $display("FAIL %s: search not finished after eight decisions", label);
        end
        for (int m = 0; m < 14; m++) begin
            if (real'(code[m]) + 0.5 == trip[m]) passed++;
            else begin
                failed++;
                $display("FAIL %s: comparator %0d ended at %0d, trip %0.1f", label, m, code[m], trip[m]);
            end
        end
    endtask

    initial begin
        search("first");

        // the code holds while run stays high
        repeat (4) @(posedge clk);
        if (code[5] == 8'd200) passed++;
        else begin
            failed++;
            $display("FAIL hold: comparator 5 moved to %0d", code[5]);
        end

        // a second search starts from mid-scale
        trip = '{10.5, 20.5, 30.5, 40.5, 50.5, 60.5, 70.5, 80.5, 90.5, 110.5, 130.5, 170.5, 210.5, 240.5};
        search("second");

        if (failed != 0)
            $fatal(1, "search checks failed");
        $finish;
    end

    final
        $display("%0d passed, %0d failed", passed, failed);

endmodule
