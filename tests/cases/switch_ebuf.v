// switch_ebuf: Z = A when TE is high, else high impedance
module switch_ebuf (
    input  wire A,
    input  wire TE,
    output wire Z,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign Z = TE ? A : 1'bz;
endmodule
