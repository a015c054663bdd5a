// ne_fill_1: fill, no logic
`timescale 1ns / 1ps
`default_nettype none

module ne_fill_1 (
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
);
endmodule

`default_nettype wire
