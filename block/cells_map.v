// Techmap of Yosys's fine gates onto nest-twig cells. The library has no AND or OR cell, so
// AND and OR are multiplexers with a constant on one data input, which hilomap ties to ne_conb_1.

module \$_NOT_ (input A, output Y);
    ne_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_MUX_ (input A, input B, input S, output Y);
    ne_mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule

module \$_AND_ (input A, input B, output Y);
    ne_mux2_1 _TECHMAP_REPLACE_ (.A0(1'b0), .A1(A), .S(B), .X(Y));
endmodule

module \$_OR_ (input A, input B, output Y);
    ne_mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(1'b1), .S(B), .X(Y));
endmodule

module \$__NE_EBUFN (input A, input TE_B, output Z);
    ne_ebufn_2 _TECHMAP_REPLACE_ (.A(A), .TE_B(TE_B), .Z(Z));
endmodule
