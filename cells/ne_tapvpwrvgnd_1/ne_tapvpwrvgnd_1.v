// ne_tapvpwrvgnd_1: well and substrate ties, no logic
`timescale 1ns / 1ps
`default_nettype none

module ne_tapvpwrvgnd_1 (
    inout wire VPWR,
    inout wire VGND
);
endmodule

`default_nettype wire
