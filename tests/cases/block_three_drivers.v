// block_three_drivers: 2-bit bus with three three-state drivers on every bit
module block_three_drivers (
    input  wire [1:0] a,
    input  wire [1:0] b,
    input  wire [1:0] c,
    input  wire [1:0] sel,
    output wire [1:0] bus
);
    assign bus = sel == 2'd0 ? a : 2'bz;
    assign bus = sel == 2'd1 ? b : 2'bz;
    assign bus = sel[1] ? c : 2'bz;
endmodule
