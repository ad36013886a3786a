// Yosys gates onto gestep cells

module \$_NAND_ (input A, input B, output Y);
    gestep_nand2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
    gestep_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
