// ----------------------------------------------------------------------------
// mapping.v   rosum cells and their kit mappings, for OpenSTA
// ----------------------------------------------------------------------------

// SUM = (A ^ B) ^ C and COUT = (A ^ B) C + A B on sg13g2_stdcell
module fa_kit (A, B, C, SUM, COUT);
    input  A, B, C;
    output SUM, COUT;
    wire   x, g;

    sg13g2_xor2_1 u_x   (.A(A), .B(B), .X(x));
    sg13g2_xor2_1 u_sum (.A(x), .B(C), .X(SUM));
    sg13g2_and2_1 u_g   (.A(A), .B(B), .X(g));
    sg13g2_a21o_1 u_co  (.A1(x), .A2(C), .B1(g), .X(COUT));
endmodule

module fa_rosum (A, B, C, SUM, COUT);
    input  A, B, C;
    output SUM, COUT;

    rosum_fa_1 u_fa (.A(A), .B(B), .C(C), .SUM(SUM), .COUT(COUT));
endmodule

// X = NAND(NAND(A, B), !((A + B) C)) = AB + BC + CA
module maj3_kit (A, B, C, X);
    input  A, B, C;
    output X;
    wire   g, h;

    sg13g2_nand2_1 u_g  (.A(A), .B(B), .Y(g));
    sg13g2_o21ai_1 u_h  (.A1(A), .A2(B), .B1(C), .Y(h));
    sg13g2_nand2_1 u_x  (.A(g), .B(h), .Y(X));
endmodule

module maj3_rosum (A, B, C, X);
    input  A, B, C;
    output X;

    rosum_maj3_1 u_maj3 (.A(A), .B(B), .C(C), .X(X));
endmodule

module xnor2_kit (A, B, Y);
    input  A, B;
    output Y;

    sg13g2_xnor2_1 u_y (.A(A), .B(B), .Y(Y));
endmodule

module xnor2_rosum (A, B, Y);
    input  A, B;
    output Y;

    rosum_xnor2tg_1 u_y (.A(A), .B(B), .Y(Y));
endmodule

// SUM = A ^ B and COUT = A B on sg13g2_stdcell
module ha_kit (A, B, SUM, COUT);
    input  A, B;
    output SUM, COUT;

    sg13g2_xor2_1 u_sum (.A(A), .B(B), .X(SUM));
    sg13g2_and2_1 u_co  (.A(A), .B(B), .X(COUT));
endmodule

module ha_rosum (A, B, SUM, COUT);
    input  A, B;
    output SUM, COUT;

    rosum_ha_1 u_ha (.A(A), .B(B), .SUM(SUM), .COUT(COUT));
endmodule

// SUM = (A ^ B) | C = !(!C XNOR(A, B)) and COUT = C on sg13g2_stdcell
module lcafa3_kit (A, B, C, SUM, COUT);
    input  A, B, C;
    output SUM, COUT;
    wire   xn;

    sg13g2_xnor2_1  u_xn  (.A(A), .B(B), .Y(xn));
    sg13g2_nand2b_1 u_sum (.A_N(C), .B(xn), .Y(SUM));
    assign COUT = C;
endmodule

module lcafa3_rosum (A, B, C, SUM, COUT);
    input  A, B, C;
    output SUM, COUT;

    rosum_lcafa3_1 u_lcafa3 (.A(A), .B(B), .C(C), .SUM(SUM), .COUT(COUT));
endmodule
