// block_ordinary_driver: bus[2] has an AND gate beside two three-state drivers
module block_ordinary_driver (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       s,
    output wire [3:0] bus
);
    assign bus = s ? a : 4'bz;
    assign bus = s ? 4'bz : b;
    assign bus[2] = a[0] & b[0];
endmodule
