// ----------------------------------------------------------------------------
// lcafa_case.v   stand-in LCAFA models for the Icarus harness
// ----------------------------------------------------------------------------
// rosum_case_lcafa2 is written from equations 6 and 7 of the paper, in the form
// SUM = C ? !B : A ^ B. rosum_case_lcafa2_wrong gives A ^ B while C is high,
// the function of LCAFA4's first half, and must be caught.

`timescale 1ns / 1ps

module rosum_case_lcafa2 (
    input  A,
    input  B,
    input  C,
    output SUM,
    output COUT
);

    assign SUM = C ? !B : A ^ B;
    assign COUT = C;

    specify
        (A => SUM) = (0.2, 0.2);
        (C => COUT) = (0.1, 0.1);
    endspecify

endmodule

module rosum_case_lcafa2_wrong (
    input  A,
    input  B,
    input  C,
    output SUM,
    output COUT
);

    assign SUM = A ^ B;
    assign COUT = C;

endmodule

module rosum_case_floating (
    input  A,
    input  B,
    input  C,
    output SUM,
    output COUT
);

    assign COUT = C;

endmodule
