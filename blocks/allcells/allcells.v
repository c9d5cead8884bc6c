// ----------------------------------------------------------------------------
// allcells.v   every rosum row cell between registers
// ----------------------------------------------------------------------------

module allcells (
    input        clk,
    input        rst_n,
    input  [1:0] xor2tg_d,
    output       xor2tg_q,
    input  [2:0] lcafa2_d,
    output [1:0] lcafa2_q,
    input  [2:0] lcafa4_d,
    output [1:0] lcafa4_q,
    input  [2:0] lcafa1_d,
    output [1:0] lcafa1_q,
    input  [2:0] fa_d,
    output [1:0] fa_q,
    input  [1:0] xnor2tg_d,
    output       xnor2tg_q,
    input  [2:0] maj3_d,
    output       maj3_q,
    input  [1:0] ha_d,
    output [1:0] ha_q,
    input  [2:0] lcafa3_d,
    output [1:0] lcafa3_q,
    input  [2:0] fa2_d,
    output [1:0] fa2_q
);

    // ---- rosum_xor2tg_1 ------------------------------------------------------

    wire [1:0] xor2tg_in;
    wire       xor2tg_x;

    sg13g2_dfrbp_1 u_xor2tg_a (.CLK(clk), .RESET_B(rst_n), .D(xor2tg_d[0]), .Q(xor2tg_in[0]), .Q_N());
    sg13g2_dfrbp_1 u_xor2tg_b (.CLK(clk), .RESET_B(rst_n), .D(xor2tg_d[1]), .Q(xor2tg_in[1]), .Q_N());

    rosum_xor2tg_1 u_xor2tg (.A(xor2tg_in[0]), .B(xor2tg_in[1]), .X(xor2tg_x));

    sg13g2_dfrbp_1 u_xor2tg_x (.CLK(clk), .RESET_B(rst_n), .D(xor2tg_x), .Q(xor2tg_q), .Q_N());

    // ---- rosum_lcafa2_1 ------------------------------------------------------

    wire [2:0] lcafa2_in;
    wire       lcafa2_sum;
    wire       lcafa2_cout;

    sg13g2_dfrbp_1 u_lcafa2_a (.CLK(clk), .RESET_B(rst_n), .D(lcafa2_d[0]), .Q(lcafa2_in[0]), .Q_N());
    sg13g2_dfrbp_1 u_lcafa2_b (.CLK(clk), .RESET_B(rst_n), .D(lcafa2_d[1]), .Q(lcafa2_in[1]), .Q_N());
    sg13g2_dfrbp_1 u_lcafa2_c (.CLK(clk), .RESET_B(rst_n), .D(lcafa2_d[2]), .Q(lcafa2_in[2]), .Q_N());

    rosum_lcafa2_1 u_lcafa2 (.A(lcafa2_in[0]), .B(lcafa2_in[1]), .C(lcafa2_in[2]),
                             .SUM(lcafa2_sum), .COUT(lcafa2_cout));

    sg13g2_dfrbp_1 u_lcafa2_sum  (.CLK(clk), .RESET_B(rst_n), .D(lcafa2_sum), .Q(lcafa2_q[0]), .Q_N());
    sg13g2_dfrbp_1 u_lcafa2_cout (.CLK(clk), .RESET_B(rst_n), .D(lcafa2_cout), .Q(lcafa2_q[1]), .Q_N());

    // ---- rosum_lcafa4_1 ------------------------------------------------------

    wire [2:0] lcafa4_in;
    wire       lcafa4_sum;
    wire       lcafa4_cout;

    sg13g2_dfrbp_1 u_lcafa4_a (.CLK(clk), .RESET_B(rst_n), .D(lcafa4_d[0]), .Q(lcafa4_in[0]), .Q_N());
    sg13g2_dfrbp_1 u_lcafa4_b (.CLK(clk), .RESET_B(rst_n), .D(lcafa4_d[1]), .Q(lcafa4_in[1]), .Q_N());
    sg13g2_dfrbp_1 u_lcafa4_c (.CLK(clk), .RESET_B(rst_n), .D(lcafa4_d[2]), .Q(lcafa4_in[2]), .Q_N());

    rosum_lcafa4_1 u_lcafa4 (.A(lcafa4_in[0]), .B(lcafa4_in[1]), .C(lcafa4_in[2]),
                             .SUM(lcafa4_sum), .COUT(lcafa4_cout));

    sg13g2_dfrbp_1 u_lcafa4_sum  (.CLK(clk), .RESET_B(rst_n), .D(lcafa4_sum), .Q(lcafa4_q[0]), .Q_N());
    sg13g2_dfrbp_1 u_lcafa4_cout (.CLK(clk), .RESET_B(rst_n), .D(lcafa4_cout), .Q(lcafa4_q[1]), .Q_N());

    // ---- rosum_lcafa1_1 ------------------------------------------------------

    wire [2:0] lcafa1_in;
    wire       lcafa1_sum;
    wire       lcafa1_cout;

    sg13g2_dfrbp_1 u_lcafa1_a (.CLK(clk), .RESET_B(rst_n), .D(lcafa1_d[0]), .Q(lcafa1_in[0]), .Q_N());
    sg13g2_dfrbp_1 u_lcafa1_b (.CLK(clk), .RESET_B(rst_n), .D(lcafa1_d[1]), .Q(lcafa1_in[1]), .Q_N());
    sg13g2_dfrbp_1 u_lcafa1_c (.CLK(clk), .RESET_B(rst_n), .D(lcafa1_d[2]), .Q(lcafa1_in[2]), .Q_N());

    rosum_lcafa1_1 u_lcafa1 (.A(lcafa1_in[0]), .B(lcafa1_in[1]), .C(lcafa1_in[2]),
                             .SUM(lcafa1_sum), .COUT(lcafa1_cout));

    sg13g2_dfrbp_1 u_lcafa1_sum  (.CLK(clk), .RESET_B(rst_n), .D(lcafa1_sum), .Q(lcafa1_q[0]), .Q_N());
    sg13g2_dfrbp_1 u_lcafa1_cout (.CLK(clk), .RESET_B(rst_n), .D(lcafa1_cout), .Q(lcafa1_q[1]), .Q_N());

    // ---- rosum_fa_1 ----------------------------------------------------------

    wire [2:0] fa_in;
    wire       fa_sum;
    wire       fa_cout;

    sg13g2_dfrbp_1 u_fa_a (.CLK(clk), .RESET_B(rst_n), .D(fa_d[0]), .Q(fa_in[0]), .Q_N());
    sg13g2_dfrbp_1 u_fa_b (.CLK(clk), .RESET_B(rst_n), .D(fa_d[1]), .Q(fa_in[1]), .Q_N());
    sg13g2_dfrbp_1 u_fa_c (.CLK(clk), .RESET_B(rst_n), .D(fa_d[2]), .Q(fa_in[2]), .Q_N());

    rosum_fa_1 u_fa (.A(fa_in[0]), .B(fa_in[1]), .C(fa_in[2]), .SUM(fa_sum), .COUT(fa_cout));

    sg13g2_dfrbp_1 u_fa_sum  (.CLK(clk), .RESET_B(rst_n), .D(fa_sum), .Q(fa_q[0]), .Q_N());
    sg13g2_dfrbp_1 u_fa_cout (.CLK(clk), .RESET_B(rst_n), .D(fa_cout), .Q(fa_q[1]), .Q_N());

    // ---- rosum_xnor2tg_1 -----------------------------------------------------

    wire [1:0] xnor2tg_in;
    wire       xnor2tg_y;

    sg13g2_dfrbp_1 u_xnor2tg_a (.CLK(clk), .RESET_B(rst_n), .D(xnor2tg_d[0]), .Q(xnor2tg_in[0]), .Q_N());
    sg13g2_dfrbp_1 u_xnor2tg_b (.CLK(clk), .RESET_B(rst_n), .D(xnor2tg_d[1]), .Q(xnor2tg_in[1]), .Q_N());

    rosum_xnor2tg_1 u_xnor2tg (.A(xnor2tg_in[0]), .B(xnor2tg_in[1]), .Y(xnor2tg_y));

    sg13g2_dfrbp_1 u_xnor2tg_y (.CLK(clk), .RESET_B(rst_n), .D(xnor2tg_y), .Q(xnor2tg_q), .Q_N());

    // ---- rosum_maj3_1 --------------------------------------------------------

    wire [2:0] maj3_in;
    wire       maj3_x;

    sg13g2_dfrbp_1 u_maj3_a (.CLK(clk), .RESET_B(rst_n), .D(maj3_d[0]), .Q(maj3_in[0]), .Q_N());
    sg13g2_dfrbp_1 u_maj3_b (.CLK(clk), .RESET_B(rst_n), .D(maj3_d[1]), .Q(maj3_in[1]), .Q_N());
    sg13g2_dfrbp_1 u_maj3_c (.CLK(clk), .RESET_B(rst_n), .D(maj3_d[2]), .Q(maj3_in[2]), .Q_N());

    rosum_maj3_1 u_maj3 (.A(maj3_in[0]), .B(maj3_in[1]), .C(maj3_in[2]), .X(maj3_x));

    sg13g2_dfrbp_1 u_maj3_x (.CLK(clk), .RESET_B(rst_n), .D(maj3_x), .Q(maj3_q), .Q_N());

    // ---- rosum_ha_1 ----------------------------------------------------------

    wire [1:0] ha_in;
    wire       ha_sum;
    wire       ha_cout;

    sg13g2_dfrbp_1 u_ha_a (.CLK(clk), .RESET_B(rst_n), .D(ha_d[0]), .Q(ha_in[0]), .Q_N());
    sg13g2_dfrbp_1 u_ha_b (.CLK(clk), .RESET_B(rst_n), .D(ha_d[1]), .Q(ha_in[1]), .Q_N());

    rosum_ha_1 u_ha (.A(ha_in[0]), .B(ha_in[1]), .SUM(ha_sum), .COUT(ha_cout));

    sg13g2_dfrbp_1 u_ha_sum  (.CLK(clk), .RESET_B(rst_n), .D(ha_sum), .Q(ha_q[0]), .Q_N());
    sg13g2_dfrbp_1 u_ha_cout (.CLK(clk), .RESET_B(rst_n), .D(ha_cout), .Q(ha_q[1]), .Q_N());

    // ---- rosum_lcafa3_1 ------------------------------------------------------

    wire [2:0] lcafa3_in;
    wire       lcafa3_sum;
    wire       lcafa3_cout;

    sg13g2_dfrbp_1 u_lcafa3_a (.CLK(clk), .RESET_B(rst_n), .D(lcafa3_d[0]), .Q(lcafa3_in[0]), .Q_N());
    sg13g2_dfrbp_1 u_lcafa3_b (.CLK(clk), .RESET_B(rst_n), .D(lcafa3_d[1]), .Q(lcafa3_in[1]), .Q_N());
    sg13g2_dfrbp_1 u_lcafa3_c (.CLK(clk), .RESET_B(rst_n), .D(lcafa3_d[2]), .Q(lcafa3_in[2]), .Q_N());

    rosum_lcafa3_1 u_lcafa3 (.A(lcafa3_in[0]), .B(lcafa3_in[1]), .C(lcafa3_in[2]),
                             .SUM(lcafa3_sum), .COUT(lcafa3_cout));

    sg13g2_dfrbp_1 u_lcafa3_sum  (.CLK(clk), .RESET_B(rst_n), .D(lcafa3_sum), .Q(lcafa3_q[0]), .Q_N());
    sg13g2_dfrbp_1 u_lcafa3_cout (.CLK(clk), .RESET_B(rst_n), .D(lcafa3_cout), .Q(lcafa3_q[1]), .Q_N());

    // ---- rosum_fa_2 ----------------------------------------------------------

    wire [2:0] fa2_in;
    wire       fa2_sum;
    wire       fa2_cout;

    sg13g2_dfrbp_1 u_fa2_a (.CLK(clk), .RESET_B(rst_n), .D(fa2_d[0]), .Q(fa2_in[0]), .Q_N());
    sg13g2_dfrbp_1 u_fa2_b (.CLK(clk), .RESET_B(rst_n), .D(fa2_d[1]), .Q(fa2_in[1]), .Q_N());
    sg13g2_dfrbp_1 u_fa2_c (.CLK(clk), .RESET_B(rst_n), .D(fa2_d[2]), .Q(fa2_in[2]), .Q_N());

    rosum_fa_2 u_fa2 (.A(fa2_in[0]), .B(fa2_in[1]), .C(fa2_in[2]), .SUM(fa2_sum), .COUT(fa2_cout));

    sg13g2_dfrbp_1 u_fa2_sum  (.CLK(clk), .RESET_B(rst_n), .D(fa2_sum), .Q(fa2_q[0]), .Q_N());
    sg13g2_dfrbp_1 u_fa2_cout (.CLK(clk), .RESET_B(rst_n), .D(fa2_cout), .Q(fa2_q[1]), .Q_N());

endmodule
