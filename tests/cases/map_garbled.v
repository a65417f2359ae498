// map_garbled.v : a module that does not parse
module map_garbled (input a, output y);
    assign y = a &;
endmodule
