// block_ordinary_driver_first: block_ordinary_driver with the AND gate written ahead of the bus drivers
module block_ordinary_driver_first (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       s,
    output wire [3:0] bus
);
    assign bus[2] = a[0] & b[0];
    assign bus = s ? a : 4'bz;
    assign bus = s ? 4'bz : b;
endmodule
