// ==============================================================================
// ph4bank.v              flip-flop bank on the four phases of jd_ph4gen_1
// ==============================================================================

module ph4bank (
    input  wire        clk,
    input  wire        rst_a_n,
    input  wire        rst_b_n,
    input  wire        rst_c_n,
    input  wire        rst_d_n,
    input  wire [15:0] din,
    output wire [15:0] dout
);

    wire clk_a, clk_b, clk_c, clk_d;

    wire direct_0, direct_1, direct_2, direct_3;
    wire direct_4, direct_5, direct_6, direct_7;
    wire held_0, held_1, held_2, held_3;
    wire held_4, held_5, held_6, held_7;

    wire tap_ab_in, tap_ab_out, select_ab_0, select_ab_1;
    wire cross_ab_in, cross_ab_out, inner_ab_out;
    wire tap_cd_in, tap_cd_out, select_cd_0, select_cd_1;
    wire cross_cd_in, cross_cd_out, inner_cd_out;

    // Groups A, B, C and D on PH1 to PH4. B follows A and D follows C by the
    // phase step d, so both pairs have direct hold-critical paths.
    jd_ph4gen_1 phase_gen (.CLK(clk), .PH1(clk_a), .PH2(clk_b), .PH3(clk_c), .PH4(clk_d));

    // ----------------------------------------------------------------------------
    // Groups A and B
    // ----------------------------------------------------------------------------

    // A direct path starts at a Q that drives nothing else, because a heavier
    // load on Q widens the hold margin of the bare path.
    sg13g2_dfrbpq_1 bank_a_0 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[0]), .Q(direct_0));
    sg13g2_dfrbpq_1 bank_a_1 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[1]), .Q(direct_1));
    sg13g2_dfrbpq_1 bank_a_2 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[2]), .Q(direct_2));
    sg13g2_dfrbpq_1 bank_a_3 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[3]), .Q(direct_3));
    sg13g2_dfrbpq_1 bank_a_4 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[4]), .Q(tap_ab_in));
    sg13g2_dfrbpq_1 bank_a_5 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[5]), .Q(cross_ab_in));
    sg13g2_dfrbpq_1 bank_a_6 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[6]), .Q(select_ab_0));
    sg13g2_dfrbpq_1 bank_a_7 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[7]), .Q(select_ab_1));

`ifdef PH4BANK_FIXED
    jd_holdfix_1 hold_fix_0 (.A(direct_0), .X(held_0));
    jd_holdfix_1 hold_fix_1 (.A(direct_1), .X(held_1));
    jd_holdfix_1 hold_fix_2 (.A(direct_2), .X(held_2));
    jd_holdfix_1 hold_fix_3 (.A(direct_3), .X(held_3));
`else
    assign held_0 = direct_0;
    assign held_1 = direct_1;
    assign held_2 = direct_2;
    assign held_3 = direct_3;
`endif

    jd_pdly2b_1 tap_delay_ab (.A(tap_ab_in), .S0(select_ab_0), .S1(select_ab_1), .X(tap_ab_out));
    jd_dly2_1   cross_delay_ab (.A(cross_ab_in), .X(cross_ab_out));
    jd_dly2_1   inner_delay_ab (.A(dout[4]), .X(inner_ab_out));

    sg13g2_dfrbpq_1 bank_b_0 (.CLK(clk_b), .RESET_B(rst_b_n), .D(held_0),       .Q(dout[0]));
    sg13g2_dfrbpq_1 bank_b_1 (.CLK(clk_b), .RESET_B(rst_b_n), .D(held_1),       .Q(dout[1]));
    sg13g2_dfrbpq_1 bank_b_2 (.CLK(clk_b), .RESET_B(rst_b_n), .D(held_2),       .Q(dout[2]));
    sg13g2_dfrbpq_1 bank_b_3 (.CLK(clk_b), .RESET_B(rst_b_n), .D(held_3),       .Q(dout[3]));
    sg13g2_dfrbpq_1 bank_b_4 (.CLK(clk_b), .RESET_B(rst_b_n), .D(tap_ab_out),   .Q(dout[4]));
    sg13g2_dfrbpq_1 bank_b_5 (.CLK(clk_b), .RESET_B(rst_b_n), .D(cross_ab_out), .Q(dout[5]));
    sg13g2_dfrbpq_1 bank_b_6 (.CLK(clk_b), .RESET_B(rst_b_n), .D(inner_ab_out), .Q(dout[6]));
    sg13g2_dfrbpq_1 bank_b_7 (.CLK(clk_b), .RESET_B(rst_b_n), .D(dout[6]),      .Q(dout[7]));

    // ----------------------------------------------------------------------------
    // Groups C and D
    // ----------------------------------------------------------------------------

    sg13g2_dfrbpq_1 bank_c_0 (.CLK(clk_c), .RESET_B(rst_c_n), .D(din[8]),  .Q(direct_4));
    sg13g2_dfrbpq_1 bank_c_1 (.CLK(clk_c), .RESET_B(rst_c_n), .D(din[9]),  .Q(direct_5));
    sg13g2_dfrbpq_1 bank_c_2 (.CLK(clk_c), .RESET_B(rst_c_n), .D(din[10]), .Q(direct_6));
    sg13g2_dfrbpq_1 bank_c_3 (.CLK(clk_c), .RESET_B(rst_c_n), .D(din[11]), .Q(direct_7));
    sg13g2_dfrbpq_1 bank_c_4 (.CLK(clk_c), .RESET_B(rst_c_n), .D(din[12]), .Q(tap_cd_in));
    sg13g2_dfrbpq_1 bank_c_5 (.CLK(clk_c), .RESET_B(rst_c_n), .D(din[13]), .Q(cross_cd_in));
    sg13g2_dfrbpq_1 bank_c_6 (.CLK(clk_c), .RESET_B(rst_c_n), .D(din[14]), .Q(select_cd_0));
    sg13g2_dfrbpq_1 bank_c_7 (.CLK(clk_c), .RESET_B(rst_c_n), .D(din[15]), .Q(select_cd_1));

`ifdef PH4BANK_FIXED
    jd_holdfix_1 hold_fix_4 (.A(direct_4), .X(held_4));
    jd_holdfix_1 hold_fix_5 (.A(direct_5), .X(held_5));
    jd_holdfix_1 hold_fix_6 (.A(direct_6), .X(held_6));
    jd_holdfix_1 hold_fix_7 (.A(direct_7), .X(held_7));
`else
    assign held_4 = direct_4;
    assign held_5 = direct_5;
    assign held_6 = direct_6;
    assign held_7 = direct_7;
`endif

    jd_pdly2b_1 tap_delay_cd (.A(tap_cd_in), .S0(select_cd_0), .S1(select_cd_1), .X(tap_cd_out));
    jd_dly2_1   cross_delay_cd (.A(cross_cd_in), .X(cross_cd_out));
    jd_dly2_1   inner_delay_cd (.A(dout[12]), .X(inner_cd_out));

    sg13g2_dfrbpq_1 bank_d_0 (.CLK(clk_d), .RESET_B(rst_d_n), .D(held_4),       .Q(dout[8]));
    sg13g2_dfrbpq_1 bank_d_1 (.CLK(clk_d), .RESET_B(rst_d_n), .D(held_5),       .Q(dout[9]));
    sg13g2_dfrbpq_1 bank_d_2 (.CLK(clk_d), .RESET_B(rst_d_n), .D(held_6),       .Q(dout[10]));
    sg13g2_dfrbpq_1 bank_d_3 (.CLK(clk_d), .RESET_B(rst_d_n), .D(held_7),       .Q(dout[11]));
    sg13g2_dfrbpq_1 bank_d_4 (.CLK(clk_d), .RESET_B(rst_d_n), .D(tap_cd_out),   .Q(dout[12]));
    sg13g2_dfrbpq_1 bank_d_5 (.CLK(clk_d), .RESET_B(rst_d_n), .D(cross_cd_out), .Q(dout[13]));
    sg13g2_dfrbpq_1 bank_d_6 (.CLK(clk_d), .RESET_B(rst_d_n), .D(inner_cd_out), .Q(dout[14]));
    sg13g2_dfrbpq_1 bank_d_7 (.CLK(clk_d), .RESET_B(rst_d_n), .D(dout[14]),     .Q(dout[15]));

endmodule
