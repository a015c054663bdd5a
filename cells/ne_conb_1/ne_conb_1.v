// ne_conb_1: HI = 1, LO = 0
`timescale 1ns / 1ps
`default_nettype none

module ne_conb_1 (
    output wire HI,
    output wire LO,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule

`default_nettype wire
