// map_flop.v : a flip-flop, which no written library can map
module map_flop (
    input      clk,
    input      d,
    output reg q
);
    always @(posedge clk)
        q <= d;
endmodule
