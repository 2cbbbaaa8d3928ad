`timescale 1ns / 1ps

// Tracking filter for the fine code. EARLY is resynchronised by two flops and
// the filter looks at the sum of the last WINDOW signs. While that sum stays
// inside +-DEAD_ZONE nothing moves. Outside it the integral steps by
// 2^-INTEGRAL_SHIFT LSB towards the sign (EARLY = 1 raises the code, which
// slows the ring) and the output adds PROPORTIONAL_STEP LSB in the same sense.
module tracking_filter #(
    parameter int WINDOW = 4,
    parameter int DEAD_ZONE = 2,
    parameter int INTEGRAL_SHIFT = 2,
    // Injection realigns the phase every reference cycle, so the sign already
    // measures frequency and the integral alone gives a first-order loop. A
    // proportional step only adds dither around the lock point, hence 0.
    parameter int PROPORTIONAL_STEP = 0
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       early,
    input  logic [6:0] fine_init,
    output logic [6:0] fine,
    output logic       early_synced
);

    localparam int ACCUMULATOR_WIDTH = 7 + INTEGRAL_SHIFT;
    localparam int ACCUMULATOR_MAX = 127 << INTEGRAL_SHIFT;
    localparam int FILL_WIDTH = $clog2(WINDOW + 1);

    // EARLY synchroniser
    logic early_meta;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            early_meta <= 1'b0;
            early_synced <= 1'b0;
        end else begin
            early_meta <= early;
            early_synced <= early_meta;
        end
    end

    // Sign history
    logic [WINDOW-1:0] history;
    logic [WINDOW-1:0] history_next;
    logic [FILL_WIDTH-1:0] fill;
    logic window_full;

    always_comb begin
        history_next[0] = early_synced;
        for (int i = 1; i < WINDOW; i++) history_next[i] = history[i-1];
    end

    assign window_full = (fill >= FILL_WIDTH'(WINDOW - 1));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            history <= '0;
            fill <= '0;
        end else if (!enable) begin
            history <= '0;
            fill <= '0;
        end else begin
            history <= history_next;
            if (!window_full) fill <= fill + 1'b1;
        end
    end

    // Window sum and dead zone
    int ones;
    int window_sum;
    int direction;

    always_comb begin
        ones = 0;
        for (int i = 0; i < WINDOW; i++) ones += int'(history_next[i]);
        window_sum = 2 * ones - WINDOW;

        direction = 0;
        if (enable && window_full) begin
            if (window_sum > DEAD_ZONE) direction = 1;
            else if (window_sum < -DEAD_ZONE) direction = -1;
        end
    end

    // Integral and output
    logic [ACCUMULATOR_WIDTH-1:0] accumulator;
    int accumulator_next;
    int code_next;

    always_comb begin
        accumulator_next = int'(accumulator) + direction;
        if (accumulator_next < 0) accumulator_next = 0;
        if (accumulator_next > ACCUMULATOR_MAX) accumulator_next = ACCUMULATOR_MAX;

        code_next = (accumulator_next >>> INTEGRAL_SHIFT) + direction * PROPORTIONAL_STEP;
        if (code_next < 0) code_next = 0;
        if (code_next > 127) code_next = 127;
    end

    // The preset is loaded on clock edges while reset is held, because an
    // asynchronous load of a variable value does not map to library flops.
    always_ff @(posedge clk) begin
        if (!reset_n) begin
            accumulator <= ACCUMULATOR_WIDTH'(fine_init) << INTEGRAL_SHIFT;
            fine <= fine_init;
        end else begin
            accumulator <= ACCUMULATOR_WIDTH'(accumulator_next);
            fine <= 7'(code_next);
        end
    end

endmodule
