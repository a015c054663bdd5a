// $_TBUF_ enables while E is high and ne_ebufn_2 while TE_B is low. The inverter is a $_NOT_,
// so that opt removes it where E is itself an inverted signal.

module \$_TBUF_ (input A, input E, output Y);
    \$__NE_EBUFN _TECHMAP_REPLACE_ (.A(A), .TE_B(~E), .Z(Y));
endmodule
