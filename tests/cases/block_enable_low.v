// block_enable_low: three-state buffer enabled by an active-low oe_n
module block_enable_low (
    input  wire a,
    input  wire oe_n,
    output wire y
);
    assign y = !oe_n ? a : 1'bz;
endmodule
