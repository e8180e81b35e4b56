// ----------------------------------------------------------------------
// offset_logic_cosim.v  Controller and trip search for comparator_offset
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

`include "fosra_ctrl.sv"
`include "trip_search.sv"

// Both share one library because ngspice cannot load two vlnggen
// libraries in one run. din = {clk, rst_n, run, prime, decision[13:0]},
// with decision[m] the outp of trim position m. The outputs leave MSB
// first, q11[15] to q0[0], as
// {cal, done, 6'b0, trim[13] .. trim[0], code[13] .. code[0], 2'b0}.
//
// d_cosim leaves its record of the outputs it has posted uninitialised, so
// a bit whose record happens to read high never posts its first rise. Up to
// the first clk rise every output therefore follows prime, which the bench
// holds high and then low, so that every bit is posted low once and the
// record matches the circuit before the logic drives it.
module offset_logic_cosim #(
    parameter int VOTES = 1
) (
    input  [17:0] din,
    output [15:0] q11,
    output [15:0] q10,
    output [15:0] q9,
    output [15:0] q8,
    output [15:0] q7,
    output [15:0] q6,
    output [15:0] q5,
    output [15:0] q4,
    output [15:0] q3,
    output [15:0] q2,
    output [15:0] q1,
    output [15:0] q0
);

    logic [13:0][4:0] trim;
    logic [13:0][7:0] code;
    logic             cal;
    logic             done;
    logic [5:0]       dout;
    logic             finished;

    logic             started = 1'b0;

    always_ff @(posedge din[17])
        started <= 1'b1;

    fosra_ctrl #(.VOTES(VOTES)) controller (
        .clk    (din[17]),
        .rst_n  (din[16]),
        .coarse (din[6:0]),
        .fine   (din[13:7]),
        .code   (3'b000),
        .trim   (trim),
        .cal    (cal),
        .done   (done),
        .dout   (dout)
    );

    trip_search #(.COUNT(14), .BITS(8)) search (
        .clk      (din[17]),
        .run      (din[15]),
        .decision (din[13:0]),
        .code     (code),
        .finished (finished)
    );

    assign {q11, q10, q9, q8, q7, q6, q5, q4, q3, q2, q1, q0} =
        started ? {cal, done, 6'b0, trim, code, 2'b0} : {192{din[14]}};

endmodule
