// ne_ebufn_schematic: Z = A while TE_B is low, else high impedance
module ne_ebufn_schematic (
    input  wire A,
    input  wire TE_B,
    output wire Z,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign Z = TE_B ? 1'bz : A;
endmodule
