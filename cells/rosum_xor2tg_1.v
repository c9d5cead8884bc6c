// ----------------------------------------------------------------------------
// rosum_xor2tg_1.v   transmission-gate XOR2 functional model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rosum_xor2tg_1 (
    input  A,
    input  B,
    output X
);

    assign X = A ^ B;

endmodule
