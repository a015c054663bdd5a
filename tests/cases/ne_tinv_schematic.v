// ne_tinv_schematic: Z = !A when TE is high, else high impedance
module ne_tinv_schematic (
    input  wire A,
    input  wire TE,
    output wire Z,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign Z = TE ? !A : 1'bz;
endmodule
