// switch_inv: Y = !A
module switch_inv (
    input  wire A,
    output wire Y,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign Y = !A;
endmodule
