// mapped_warn.v : a mapped netlist of map_cells.lib whose inverter names a port
// that the cell lacks, on which OpenSTA warns
module mapped_warn (a, y);
    input a;
    output y;
    wire a;
    wire y;
    case_inv u1 (
        .A(a),
        .Y(y),
        .Z(a)
    );
endmodule
