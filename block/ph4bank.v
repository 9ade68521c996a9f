// ==============================================================================
// ph4bank.v              flip-flop bank across one phase step
// ==============================================================================

module ph4bank (
    input  wire       clk,
    input  wire       rst_a_n,
    input  wire       rst_b_n,
    input  wire [7:0] din,
    output wire [7:0] dout,
    output wire       ph3,
    output wire       ph4
);

    wire clk_a, clk_b;

    wire direct_0, direct_1, direct_2, direct_3;
    wire held_0, held_1, held_2, held_3;

    wire tap_in, tap_out, select_0, select_1;
    wire cross_in, cross_out, inner_out;

    // Group A on PH1 and group B on PH2, one phase step d later. PH3 and PH4
    // leave on ports until the bank has groups of its own on them.
    jd_ph4gen_1 phase_gen (.CLK(clk), .PH1(clk_a), .PH2(clk_b), .PH3(ph3), .PH4(ph4));

    // Group A. A direct path starts at a Q that drives nothing else, because
    // a heavier load on Q widens the hold margin of the bare path.
    sg13g2_dfrbpq_1 bank_a_0 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[0]), .Q(direct_0));
    sg13g2_dfrbpq_1 bank_a_1 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[1]), .Q(direct_1));
    sg13g2_dfrbpq_1 bank_a_2 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[2]), .Q(direct_2));
    sg13g2_dfrbpq_1 bank_a_3 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[3]), .Q(direct_3));
    sg13g2_dfrbpq_1 bank_a_4 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[4]), .Q(tap_in));
    sg13g2_dfrbpq_1 bank_a_5 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[5]), .Q(cross_in));
    sg13g2_dfrbpq_1 bank_a_6 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[6]), .Q(select_0));
    sg13g2_dfrbpq_1 bank_a_7 (.CLK(clk_a), .RESET_B(rst_a_n), .D(din[7]), .Q(select_1));

    // Direct paths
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

    // Longer paths
    jd_pdly2b_1 tap_delay (.A(tap_in), .S0(select_0), .S1(select_1), .X(tap_out));
    jd_dly2_1   cross_delay (.A(cross_in), .X(cross_out));
    jd_dly2_1   inner_delay (.A(dout[4]), .X(inner_out));

    // Group B
    sg13g2_dfrbpq_1 bank_b_0 (.CLK(clk_b), .RESET_B(rst_b_n), .D(held_0),    .Q(dout[0]));
    sg13g2_dfrbpq_1 bank_b_1 (.CLK(clk_b), .RESET_B(rst_b_n), .D(held_1),    .Q(dout[1]));
    sg13g2_dfrbpq_1 bank_b_2 (.CLK(clk_b), .RESET_B(rst_b_n), .D(held_2),    .Q(dout[2]));
    sg13g2_dfrbpq_1 bank_b_3 (.CLK(clk_b), .RESET_B(rst_b_n), .D(held_3),    .Q(dout[3]));
    sg13g2_dfrbpq_1 bank_b_4 (.CLK(clk_b), .RESET_B(rst_b_n), .D(tap_out),   .Q(dout[4]));
    sg13g2_dfrbpq_1 bank_b_5 (.CLK(clk_b), .RESET_B(rst_b_n), .D(cross_out), .Q(dout[5]));
    sg13g2_dfrbpq_1 bank_b_6 (.CLK(clk_b), .RESET_B(rst_b_n), .D(inner_out), .Q(dout[6]));
    sg13g2_dfrbpq_1 bank_b_7 (.CLK(clk_b), .RESET_B(rst_b_n), .D(dout[6]),   .Q(dout[7]));

endmodule
