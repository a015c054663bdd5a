// Testbench of bus_selector: every select and enable state with random sources
`timescale 1ns / 1ps
`default_nettype none

module bus_selector_tb;
    reg  [3:0] a, b, c, d;
    reg  [1:0] sel;
    reg        oe_n;
    wire [3:0] bus;
    reg  [3:0] expected;
    integer seed, round, state, errors, checks;

    bus_selector dut (.a(a), .b(b), .c(c), .d(d), .sel(sel), .oe_n(oe_n), .bus(bus));

    initial begin
        seed = 20261220;
        errors = 0;
        checks = 0;
        for (round = 0; round < 64; round = round + 1) begin
            a = $random(seed);
            b = $random(seed);
            c = $random(seed);
            d = $random(seed);
            for (state = 0; state < 8; state = state + 1) begin
                {oe_n, sel} = state;
                #10;
                expected = oe_n ? 4'b0000 : sel == 2'd0 ? a : sel == 2'd1 ? b : sel == 2'd2 ? c : d;
                checks = checks + 1;
                if (bus !== expected) begin
                    errors = errors + 1;
                    $display("mismatch: a=%h b=%h c=%h d=%h sel=%d oe_n=%b bus=%b expected=%b",
                             a, b, c, d, sel, oe_n, bus, expected);
                end
            end
        end
        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end
endmodule

`default_nettype wire
