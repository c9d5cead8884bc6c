// ----------------------------------------------------------------------------
// fa_mapping.v   rosum_fa_1 and its kit mapping, for OpenSTA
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
