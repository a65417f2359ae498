// map_undriven.v : an output with no driver, on which Yosys warns
module map_undriven (
    input  a,
    input  b,
    output y,
    output z
);
    wire unset;

    assign y = a & b;
    assign z = unset;
endmodule
