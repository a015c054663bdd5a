// block_input_driver: input port line also driven by a three-state buffer
module block_input_driver (
    input  wire a,
    input  wire e,
    input  wire line,
    output wire y
);
    assign line = e ? a : 1'bz;
    assign y = !line;
endmodule
