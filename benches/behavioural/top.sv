`timescale 1ps/1ps
// Development top: the tracking logic with behavioural window, divider and sampler, and the
// 50 MHz logic clock toggled on each falling INJ edge as edge_gen does.
module behavioural_top #(
    parameter int N = 10,
    parameter logic [6:0] FINE_INIT = 7'd56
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
    logic loss_clr;

    initial clk50 = 1'b0;
    always @(negedge inj) clk50 <= ~clk50;

    behavioural_blocks #(.N(N)) blocks (
        .p1(p1), .p3(p3), .inj(inj), .inj_en(inj_en),
        .sel(sel), .early(early), .ref_lost(ref_lost)
    );

    loop_logic logic_core (
        .clk50(clk50), .rst_n(rst_n), .early(early), .fine_init(FINE_INIT),
        .fine(fine), .inj_en(inj_en), .lock(lock), .loss_clr(loss_clr)
    );
endmodule
