// ----------------------------------------------------------------------------
// functions.v   the library's functions as RTL, for the kit mappings of the
//               datasheet
// ----------------------------------------------------------------------------
// Written from cells/library.toml. blocks/kit_mapping/abc.sh maps each module
// onto the kit's typical Liberty with Yosys and ABC.

module XOR2 (input A, input B, output X);
    assign X = A ^ B;
endmodule

module XNOR2 (input A, input B, output Y);
    assign Y = ~(A ^ B);
endmodule

module MAJ3 (input A, input B, input C, output X);
    assign X = (A & B) | (B & C) | (C & A);
endmodule

module HA (input A, input B, output SUM, output COUT);
    assign SUM  = A ^ B;
    assign COUT = A & B;
endmodule

module LCAFA1 (input A, input B, input C, output SUM, output COUT);
    assign SUM  = A ^ B ^ C;
    assign COUT = C;
endmodule

module LCAFA2 (input A, input B, input C, output SUM, output COUT);
    assign SUM  = (A ^ B) & ~C | ~B & C;
    assign COUT = C;
endmodule

module LCAFA3 (input A, input B, input C, output SUM, output COUT);
    assign SUM  = (A ^ B) & ~C | C;
    assign COUT = C;
endmodule

module LCAFA4 (input A, input B, input C, output SUM, output COUT);
    assign SUM  = (A ^ B) & ~C | ~(A ^ B) & C;
    assign COUT = C;
endmodule

module FA (input A, input B, input C, output SUM, output COUT);
    assign SUM  = A ^ B ^ C;
    assign COUT = (A & B) | (B & C) | (C & A);
endmodule
