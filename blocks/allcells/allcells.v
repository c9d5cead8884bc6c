// ----------------------------------------------------------------------------
// allcells.v   every rosum row cell between registers
// ----------------------------------------------------------------------------

module allcells (
    input        clk,
    input        rst_n,
    input  [1:0] xor2tg_d,
    output       xor2tg_q
);

    // ---- rosum_xor2tg_1 ------------------------------------------------------

    wire [1:0] xor2tg_in;
    wire       xor2tg_x;

    sg13g2_dfrbp_1 u_xor2tg_a (.CLK(clk), .RESET_B(rst_n), .D(xor2tg_d[0]), .Q(xor2tg_in[0]), .Q_N());
    sg13g2_dfrbp_1 u_xor2tg_b (.CLK(clk), .RESET_B(rst_n), .D(xor2tg_d[1]), .Q(xor2tg_in[1]), .Q_N());

    rosum_xor2tg_1 u_xor2tg (.A(xor2tg_in[0]), .B(xor2tg_in[1]), .X(xor2tg_x));

    sg13g2_dfrbp_1 u_xor2tg_x (.CLK(clk), .RESET_B(rst_n), .D(xor2tg_x), .Q(xor2tg_q), .Q_N());

endmodule
