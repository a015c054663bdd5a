// block_two_drivers: 4-bit bus with two three-state drivers on every bit
module block_two_drivers (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       s,
    output wire [3:0] bus
);
    assign bus = s ? a : 4'bz;
    assign bus = s ? 4'bz : b;
endmodule
