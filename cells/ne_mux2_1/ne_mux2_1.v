// ne_mux2_1: X = S ? A1 : A0
`timescale 1ns / 1ps
`default_nettype none

module ne_mux2_1 (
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

`default_nettype wire
