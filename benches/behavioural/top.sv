`timescale 1ps/1ps
// Development top: the logic with behavioural window, divider and sampler, and the 50 MHz
// logic clock toggled on each falling INJ edge as edge_gen does. The logic starts in TRACK on
// its override codes, as in the transistor loop deck.
module behavioural_top #(
    parameter int N = 10,
    parameter int FINE_INIT = 56,
    parameter int BIAS_CYCLES = 6
) (
    input  logic p1,
    input  logic p3,
    input  logic inj,
    input  logic rst_n,
    output logic sel,
    output logic early,
    output logic ref_lost,
    output logic inj_en,
    output logic lock,
    output logic clk50,
    output logic [6:0] fine
);
    logic div;
    logic [5:0] band;
    logic [1:0] nsel;
    logic loss_clr;
    logic bias_en;
    logic cal_fail;
    logic sdo;

    initial clk50 = 1'b0;
    always @(negedge inj) clk50 <= ~clk50;

    behavioural_blocks #(.N(N)) blocks (
        .p1(p1), .p3(p3), .inj(inj), .inj_en(inj_en),
        .sel(sel), .early(early), .ref_lost(ref_lost), .div(div)
    );

    grove_edge_logic #(
        .RESET_N_SEL(N - 8), .RESET_OVERRIDE(1'b1), .RESET_BAND(32), .RESET_FINE(FINE_INIT), .BIAS_CYCLES(BIAS_CYCLES)
    ) logic_core (
        .clk50(clk50), .rst_n(rst_n), .early(early), .div(div), .ref_lost(ref_lost),
        .sck(1'b0), .cs_n(1'b1), .sdi(1'b0),
        .band(band), .fine(fine), .nsel(nsel), .inj_en(inj_en), .loss_clr(loss_clr),
        .bias_en(bias_en), .lock(lock), .cal_fail(cal_fail), .sdo(sdo)
    );
endmodule
