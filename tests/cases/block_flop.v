// block_flop: one D flip-flop, which the library has no cell for
module block_flop (
    input  wire clk,
    input  wire d,
    output reg  q
);
    always @(posedge clk)
        q <= d;
endmodule
