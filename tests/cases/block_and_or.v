// block_and_or: one AND and one OR gate of the same two inputs
module block_and_or (
    input  wire a,
    input  wire b,
    output wire both,
    output wire either
);
    assign both = a & b;
    assign either = a | b;
endmodule
