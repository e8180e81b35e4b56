// ----------------------------------------------------------------------
// fosra_ctrl_tb.sv  Self-checking testbench of the controller
// ----------------------------------------------------------------------
// Run from the repository root:
//   iverilog -g2012 -o /tmp/fosra_ctrl_tb.vvp rtl/fosra_ctrl.sv tests/logic/fosra_ctrl_tb.sv && vvp -n /tmp/fosra_ctrl_tb.vvp
`timescale 1ns / 1ps

module fosra_ctrl_tb;

    localparam real PERIOD = 10.0;

    logic       clk;
    logic       rst_n;
    logic [7:1] coarse;
    logic [7:1] fine;
    logic [2:0] code;

    logic [13:0][4:0] trim;
    logic             cal;
    logic             done;
    logic [5:0]       dout;

    logic [13:0][4:0] trim_voted;
    logic             cal_voted;
    logic             done_voted;
    logic [5:0]       dout_voted;

    int passed = 0;
    int failed = 0;

    fosra_ctrl dut (
        .clk, .rst_n, .coarse, .fine, .code,
        .trim, .cal, .done, .dout
    );

    fosra_ctrl #(.VOTES(3)) dut_voted (
        .clk, .rst_n, .coarse, .fine, .code,
        .trim (trim_voted), .cal (cal_voted), .done (done_voted), .dout (dout_voted)
    );

    // -- Clock ----------------------------------------------------------
    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // -- Comparator model -----------------------------------------------
    // Comparator m reads high while its trim code is at or below target[m]
    // (never where target[m] is negative), and a correct search ends at
    // that code or at 0. Both controllers share these outputs, driven from
    // the codes of the one under test. In the voted run comparator 0 gives
    // a wrong decision on every third strobe, which the majority must reject.
    int   target [14];
    int   strobes;
    logic use_voted;
    logic converting;
    logic [7:1] fine_drive;
    logic [2:0] code_drive;

    function automatic logic decide(int m, logic [4:0] trial);
        logic high = (target[m] >= 0) && (int'(trial) <= target[m]);
        if (use_voted && m == 0 && strobes % 3 == 1)
            high = !high;
        return high;
    endfunction

    always @(posedge clk) begin
        #0.2;
        if (!converting) begin
            coarse <= '0;
            fine   <= '0;
        end
    end

    always @(negedge clk) begin
        #0.2;
        strobes++;
        if (converting) begin
            coarse <= '0;
            fine   <= fine_drive;
            code   <= code_drive;
        end else begin
            for (int m = 0; m < 7; m++)
                coarse[m + 1] <= decide(m, use_voted ? trim_voted[m] : trim[m]);
            for (int m = 7; m < 14; m++)
                fine[m - 6] <= decide(m, use_voted ? trim_voted[m] : trim[m]);
        end
    end

    // -- Checks ---------------------------------------------------------
    task automatic check(string what, logic ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    task automatic check_reset_state();
        logic ok = (cal === 1'b1) && (done === 1'b0) && (dout === 6'd0)
                && (cal_voted === 1'b1) && (done_voted === 1'b0);
        for (int m = 0; m < 14; m++)
            ok &= (trim[m] === 5'd16) && (trim_voted[m] === 5'd16);
        check("reset state", ok);
    endtask

    task automatic calibrate(string what, bit voted, output int cycles);
        use_voted = voted;
        #(1.3);
        rst_n = 1'b1;
        cycles = 0;
        while ((voted ? done_voted : done) !== 1'b1 && cycles < 60) begin
            @(posedge clk);
            #0.1;
            cycles++;
        end
        check($sformatf("%s cal low at done", what), (voted ? cal_voted : cal) === 1'b0);
        check($sformatf("%s cycles %0d within 48", what, cycles), cycles <= 48);
        for (int m = 0; m < 14; m++) begin
            int expected = (target[m] < 0) ? 0 : target[m];
            int found    = voted ? trim_voted[m] : trim[m];
            check($sformatf("%s trim[%0d] = %0d, expected %0d", what, m, found, expected),
                  found == expected);
        end
    endtask

    task automatic convert(logic [2:0] coarse_code, logic [7:1] fine_outputs);
        int expected = 8 * coarse_code + $countones(fine_outputs);
        @(negedge clk);
        code_drive = coarse_code;
        fine_drive = fine_outputs;
        repeat (3) @(posedge clk);
        #0.1;
        check($sformatf("dout = %0d, expected %0d", dout, expected), dout == expected);
    endtask

    // -- Sequence -------------------------------------------------------
    int cycles;

    initial begin
        rst_n      = 1'b0;
        coarse     = '0;
        fine       = '0;
        code       = '0;
        converting = 1'b0;
        use_voted  = 1'b0;
        fine_drive = '0;
        code_drive = '0;
        strobes    = 0;
        target     = '{16, 0, 31, 15, 17, -1, 8, 1, 30, 23, 7, 24, 12, 5};

        repeat (3) @(posedge clk);
        check_reset_state();

        // Calibration
        @(negedge clk);
        calibrate("search", 1'b0, cycles);
        $display("calibration cycles %0d", cycles);

        // Conversion
        converting = 1'b1;
        convert(3'd0, 7'b0000000);
        convert(3'd3, 7'b0001111);
        convert(3'd7, 7'b1111111);
        convert(3'd5, 7'b0000011);
        convert(3'd2, 7'b0010111);

        // Latency of two rises
        @(negedge clk);
        code_drive = 3'd6;
        fine_drive = 7'b0000001;
        @(posedge clk); #0.1;
        check("no change one rise after sample", dout == 6'd20);
        @(posedge clk); #0.1;
        check("dout two rises after sample", dout == 6'd49);

        // Reset during calibration restarts the search
        converting = 1'b0;
        target     = '{3, 29, 16, 0, 31, 11, 19, 2, 26, 14, 9, 21, 6, 28};
        @(posedge clk);
        #2.7 rst_n = 1'b0;
        #0.5 check_reset_state();
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1.1 rst_n = 1'b0;
        #0.5 check_reset_state();
        calibrate("restart", 1'b0, cycles);

        // Majority of three votes
        rst_n = 1'b0;
        target = '{20, 4, 31, 0, 16, 15, 10, 27, 1, 18, 25, -1, 13, 22};
        @(posedge clk);
        #3.1;
        calibrate("voted", 1'b1, cycles);
        $display("calibration cycles with three votes %0d", cycles);

        if (failed != 0)
            $fatal(1, "controller checks failed");
        $finish;
    end

    final
        $display("%0d passed, %0d failed", passed, failed);

endmodule
