// ne_ebufn_2: Z = A while TE_B is low, else high impedance
`timescale 1ns / 1ps
`default_nettype none

module ne_ebufn_2 (
    input  wire A,
    input  wire TE_B,
    output wire Z,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
);
    bufif0 (Z, A, TE_B);
endmodule

`default_nettype wire
