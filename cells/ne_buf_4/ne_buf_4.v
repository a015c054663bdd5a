// ne_buf_4: X = A
`timescale 1ns / 1ps
`default_nettype none

module ne_buf_4 (
    input  wire A,
    output wire X,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    assign X = A;
endmodule

`default_nettype wire
