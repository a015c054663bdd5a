// bus_selector: one of four 4-bit sources onto a three-state bus, parked low while disabled
`default_nettype none

module bus_selector (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire [3:0] c,
    input  wire [3:0] d,
    input  wire [1:0] sel,
    input  wire       oe_n,
    output wire [3:0] bus
);
    // source pairs
    wire [3:0] low  = sel[0] ? b : a;
    wire [3:0] high = sel[0] ? d : c;

    // bus drivers
    assign bus = (!oe_n && !sel[1]) ? low  : 4'bz;
    assign bus = (!oe_n &&  sel[1]) ? high : 4'bz;
    assign bus = oe_n ? 4'b0000 : 4'bz;
endmodule

`default_nettype wire
