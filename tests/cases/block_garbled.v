// block_garbled: a module with a syntax error (missing semicolon after the assignment)
module block_garbled (
    input  wire a,
    output wire y
);
    assign y = !a
endmodule
