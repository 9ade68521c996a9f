// ==============================================================================
// userblock.v            a small design of a library user, one of each jd cell
// ==============================================================================
// Flip-flops from behavioural code, the jd cells instantiated by name. The hold
// fix sits on a net of ten loads, and a delay gate makes a late clock.

module userblock (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] din,
    input  wire [1:0] sel,
    output reg  [3:0] dout,
    output reg  [8:0] toggle,
    output wire [3:0] phase
);
    reg  [3:0] launch;
    wire       held, delayed, picked, clk_late;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) launch <= 4'b0;
        else        launch <= din;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) toggle <= 9'b0;
        else        toggle <= toggle ^ {9{launch[0]}};

    jd_holdfix_1 hold_fix    (.A(launch[0]), .X(held));
    jd_dly2_1    delay_gate  (.A(launch[1]), .X(delayed));
    jd_pdly2b_1  tap_select  (.A(launch[2]), .S0(sel[0]), .S1(sel[1]), .X(picked));
    jd_dly2_1    clock_delay (.A(clk), .X(clk_late));
    jd_ph4gen_1  phases      (.CLK(clk), .PH1(phase[0]), .PH2(phase[1]), .PH3(phase[2]), .PH4(phase[3]));

    always @(posedge clk_late or negedge rst_n)
        if (!rst_n) dout <= 4'b0;
        else        dout <= {launch[3], picked, delayed, held};
endmodule
