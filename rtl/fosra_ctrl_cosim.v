// ----------------------------------------------------------------------
// fosra_ctrl_cosim.v  Controller wrapper for ngspice d_cosim
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

`include "fosra_ctrl.sv"
`include "cosim_prime.sv"

// vlnggen groups ports by width, so exactly one input vector and five
// 16-bit output vectors keep the XSPICE node order fixed.
module fosra_ctrl_cosim (
    input  wire [18:0] din,
    output wire [15:0] q4,
    output wire [15:0] q3,
    output wire [15:0] q2,
    output wire [15:0] q1,
    output wire [15:0] q0
);

    wire [13:0][4:0] trim;
    wire             cal;
    wire             done;
    wire [5:0]       dout;
    wire [79:0]      flat;

    fosra_ctrl u_ctrl (
        .clk    (din[18]),
        .rst_n  (din[17]),
        .coarse (din[16:10]),
        .fine   (din[9:3]),
        .code   (din[2:0]),
        .trim   (trim),
        .cal    (cal),
        .done   (done),
        .dout   (dout)
    );

    assign flat = {cal, done, dout, 2'b00, trim};

    cosim_prime #(.WIDTH(80)) prime (
        .clk    (din[18]),
        .value  (flat),
        .posted ({q4, q3, q2, q1, q0})
    );

endmodule
