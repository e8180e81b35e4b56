// ----------------------------------------------------------------------
// cosim_prime.sv  First outputs of a d_cosim wrapper, posted both ways
// ----------------------------------------------------------------------

// d_cosim keeps no initialised record of the outputs it has posted, so a
// bit whose record happens to read high never posts its first rise. Every
// output is driven high until the first clk rise and low until the first
// clk fall, both within reset, so the record matches the circuit before
// the controller takes over.
module cosim_prime #(
    parameter int WIDTH = 80
) (
    input  logic             clk,
    input  logic [WIDTH-1:0] value,
    output logic [WIDTH-1:0] posted
);

    logic primed_high = 1'b1;
    logic started     = 1'b0;

    always_ff @(posedge clk)
        primed_high <= 1'b0;

    always_ff @(negedge clk)
        if (!primed_high)
            started <= 1'b1;

    assign posted = started ? value : {WIDTH{primed_high}};

endmodule
