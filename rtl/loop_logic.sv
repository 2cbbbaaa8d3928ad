`timescale 1ns / 1ps

// Logic of the first tracking loop, clocked by CLK50. After reset is released
// the fine code holds its preset, injection is enabled INJECTION_DELAY cycles
// later, and the tracking filter and lock detector start TRACK_DELAY cycles
// after that, once the waiting window has handed the ring over. LOSS_CLR is
// held high during reset.
module loop_logic #(
    parameter int INJECTION_DELAY = 4,
    parameter int TRACK_DELAY = 4,
    // 1/2 LSB an update brings the 8 LSB preset in within 16 updates; blocks of 16 signs
    // for LOCK keep the transistor run short
    parameter int INTEGRAL_SHIFT = 1,
    parameter int LOCK_WINDOW = 16
) (
    input  logic       clk50,
    input  logic       rst_n,
    input  logic       early,
    input  logic [6:0] fine_init,
    output logic [6:0] fine,
    output logic       inj_en,
    output logic       lock,
    output logic       loss_clr
);

    localparam int START_COUNT = INJECTION_DELAY + TRACK_DELAY;
    localparam int START_WIDTH = $clog2(START_COUNT + 1);

    // Reset synchroniser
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

    // Start-up sequence
    logic [START_WIDTH-1:0] start_count;
    logic track_enable;

    always_ff @(posedge clk50 or negedge reset_n) begin
        if (!reset_n) begin
            start_count <= '0;
            inj_en <= 1'b0;
            track_enable <= 1'b0;
        end else begin
            if (start_count < START_WIDTH'(START_COUNT)) start_count <= start_count + 1'b1;
            inj_en <= (start_count >= START_WIDTH'(INJECTION_DELAY - 1));
            track_enable <= (start_count >= START_WIDTH'(START_COUNT - 1));
        end
    end

    // Tracking filter
    logic early_synced;

    tracking_filter #(.INTEGRAL_SHIFT(INTEGRAL_SHIFT)) filter (
        .clk(clk50),
        .reset_n(reset_n),
        .enable(track_enable),
        .early(early),
        .fine_init(fine_init),
        .fine(fine),
        .early_synced(early_synced)
    );

    // Lock detector
    lock_detect #(.WINDOW(LOCK_WINDOW)) detector (
        .clk(clk50),
        .reset_n(reset_n),
        .enable(track_enable),
        .sign(early_synced),
        .fine(fine),
        .lock(lock)
    );

    // REF_LOST can power up set, so it is cleared for as long as the logic is in reset
    assign loss_clr = !reset_n;

endmodule
