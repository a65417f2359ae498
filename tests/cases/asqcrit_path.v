// asqcrit_path.v : OR, AND, AND-NOT and inverter logic, four levels deep
// The design that synth/map.ys maps to every written library, and whose worst
// path sta/mapped_path.tcl times against a transistor-level run.
module asqcrit_path (
    input  a,
    input  b,
    input  c,
    input  d,
    input  e,
    output y
);
    wire either   = a | b;
    wire enabled  = either & c;
    wire released = enabled & ~d;
    wire blocked  = ~released;

    assign y = blocked | e;
endmodule
