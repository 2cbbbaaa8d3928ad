`timescale 1ns / 1ps

// Logic of grove-edge, clocked by CLK50 from the halved reference. The sequencer
// calibrates band and fine code with the window closed, the tracking filter then
// moves the fine code on the sampler's signs, and the register block sets N, the
// overrides and the loop settings. LOCK is gated with REF_LOST outside every
// register, because the reference that clocks the logic is what has gone.
module grove_edge_logic #(
    parameter int RESET_N_SEL = 2,
    parameter bit RESET_ENABLE = 1'b1,
    parameter bit RESET_OVERRIDE = 1'b0,
    parameter int RESET_BAND = 32,
    parameter int RESET_FINE = 64,
    parameter int RESET_INTEGRAL_GAIN = 1,
    parameter int RESET_PROPORTIONAL_GAIN = 0,
    parameter int RESET_DEAD_ZONE = 1,
    parameter int RESET_LOCK_REVERSALS = 4,
    parameter int RESET_LOSS_RUN = 64,
    parameter int BIAS_CYCLES = 100,
    parameter int LOCK_BLOCK = 32,
    parameter int GAP_LIMIT = 8
) (
    input  logic       clk50,
    input  logic       rst_n,
    input  logic       early,
    input  logic       div,
    input  logic       ref_lost,
    input  logic       sck,
    input  logic       cs_n,
    input  logic       sdi,
    output logic [5:0] band,
    output logic [6:0] fine,
    output logic [1:0] nsel,
    output logic       inj_en,
    output logic       loss_clr,
    output logic       bias_en,
    output logic       lock,
    output logic       cal_fail,
    output logic       sdo
);

    localparam int COUNT_WIDTH = 10;

    // Reset release
    logic reset_meta;
    logic reset_n;

    always_ff @(posedge clk50 or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    // DIV counter and reference gap detector
    logic heartbeat;
    logic gap_ack;
    logic gap;
    logic [COUNT_WIDTH-1:0] gray;

    div_monitor #(.COUNT_WIDTH(COUNT_WIDTH), .GAP_LIMIT(GAP_LIMIT)) monitor (
        .div(div),
        .rst_n(rst_n),
        .heartbeat(heartbeat),
        .gap_ack(gap_ack),
        .gray(gray),
        .gap(gap)
    );

    // Crossings from DIV and from the window
    logic [COUNT_WIDTH-1:0] gray_meta;
    logic [COUNT_WIDTH-1:0] gray_sync;
    logic [COUNT_WIDTH-1:0] div_count;
    logic [1:0] gap_sync;
    logic [1:0] ref_lost_sync;
    logic gap_event;

    always_ff @(posedge clk50 or negedge reset_n) begin
        if (!reset_n) begin
            heartbeat <= 1'b0;
            gray_meta <= '0;
            gray_sync <= '0;
            gap_sync <= '0;
            gap_ack <= 1'b0;
            ref_lost_sync <= '0;
        end else begin
            heartbeat <= !heartbeat;
            gray_meta <= gray;
            gray_sync <= gray_meta;
            gap_sync <= {gap_sync[0], gap};
            gap_ack <= gap_sync[1];
            ref_lost_sync <= {ref_lost_sync[0], ref_lost};
        end
    end

    assign gap_event = gap_sync[1] && !gap_ack;

    for (genvar i = 0; i < COUNT_WIDTH; i++) begin : gray_to_binary
        assign div_count[i] = ^gray_sync[COUNT_WIDTH-1:i];
    end

    // Registers
    logic restart_request;
    logic apply;
    logic enable;
    logic override;
    logic [5:0] band_override;
    logic [6:0] fine_override;
    logic [3:0] integral_gain;
    logic [3:0] proportional_gain;
    logic dead_zone;
    logic [5:0] lock_reversals;
    logic [6:0] loss_run;
    logic [2:0] state;
    logic lock_state;
    logic lock_status;

    assign lock_status = lock_state && !ref_lost_sync[1];

    register_port #(
        .RESET_N_SEL(RESET_N_SEL),
        .RESET_ENABLE(RESET_ENABLE),
        .RESET_OVERRIDE(RESET_OVERRIDE),
        .RESET_BAND(RESET_BAND),
        .RESET_FINE(RESET_FINE),
        .RESET_INTEGRAL_GAIN(RESET_INTEGRAL_GAIN),
        .RESET_PROPORTIONAL_GAIN(RESET_PROPORTIONAL_GAIN),
        .RESET_DEAD_ZONE(RESET_DEAD_ZONE),
        .RESET_LOCK_REVERSALS(RESET_LOCK_REVERSALS),
        .RESET_LOSS_RUN(RESET_LOSS_RUN)
    ) registers (
        .clk(clk50),
        .reset_n(reset_n),
        .sck(sck),
        .cs_n(cs_n),
        .sdi(sdi),
        .sdo(sdo),
        .apply(apply),
        .state(state),
        .lock(lock_status),
        .cal_fail(cal_fail),
        .ref_lost(ref_lost_sync[1]),
        .band(band),
        .fine(fine),
        .restart(restart_request),
        .n_sel(nsel),
        .enable(enable),
        .override(override),
        .band_override(band_override),
        .fine_override(fine_override),
        .integral_gain(integral_gain),
        .proportional_gain(proportional_gain),
        .dead_zone(dead_zone),
        .lock_reversals(lock_reversals),
        .loss_run(loss_run)
    );

    // Tracking filter and lock judgement
    // The integral steps sixteen times larger while LOCK is low (TRACK, also after a
    // loss of lock), so that acquisition takes a few updates and the limit cycle in
    // lock stays at the tracking gain's.
    logic fine_load;
    logic [6:0] fine_preset;
    logic first_valid;
    logic first_sign;
    logic second_valid;
    logic second_sign;
    logic lock_gain;
    logic lock_run_loss;
    logic lock_rail;

    track_filter #(.RESET_FINE(RESET_FINE)) filter (
        .clk(clk50),
        .reset_n(reset_n),
        .enable(inj_en),
        .acquire(!lock_state),
        .load(fine_load),
        .preset(fine_preset),
        .early(early),
        .ref_lost(ref_lost_sync[1]),
        .integral_gain(integral_gain),
        .proportional_gain(proportional_gain),
        .dead_zone(dead_zone),
        .fine(fine),
        .first_valid(first_valid),
        .first_sign(first_sign),
        .second_valid(second_valid),
        .second_sign(second_sign)
    );

    lock_monitor #(.BLOCK(LOCK_BLOCK)) judge (
        .clk(clk50),
        .reset_n(reset_n),
        .enable(inj_en),
        .first_valid(first_valid),
        .first_sign(first_sign),
        .second_valid(second_valid),
        .second_sign(second_sign),
        .fine(fine),
        .reversals(lock_reversals),
        .loss_run(loss_run),
        .gain(lock_gain),
        .run_loss(lock_run_loss),
        .rail(lock_rail)
    );

    // Sequencer
    sequencer #(.BIAS_CYCLES(BIAS_CYCLES), .RESET_BAND(RESET_BAND), .COUNT_WIDTH(COUNT_WIDTH)) control (
        .clk(clk50),
        .reset_n(reset_n),
        .div_count(div_count),
        .gap_event(gap_event),
        .ref_lost(ref_lost_sync[1]),
        .restart_request(restart_request),
        .enable(enable),
        .override(override),
        .band_override(band_override),
        .fine_override(fine_override),
        .fine(fine),
        .lock_gain(lock_gain),
        .lock_run_loss(lock_run_loss),
        .lock_rail(lock_rail),
        .state(state),
        .band(band),
        .fine_load(fine_load),
        .fine_preset(fine_preset),
        .apply(apply),
        .bias_en(bias_en),
        .inj_en(inj_en),
        .loss_clr(loss_clr),
        .lock(lock_state),
        .cal_fail(cal_fail)
    );

    assign lock = lock_state && !ref_lost;

endmodule
