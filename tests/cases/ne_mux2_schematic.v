// ne_mux2_schematic: X = S ? A1 : A0
module ne_mux2_schematic (
    input  wire A0,
    input  wire A1,
    input  wire S,
    output wire X,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign X = S ? A1 : A0;
endmodule
