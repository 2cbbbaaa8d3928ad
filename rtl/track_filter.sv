`timescale 1ns / 1ps

// Tracking filter for the fine code. EARLY lands between CLK50 edges with no fixed phase to
// them, so it is registered on both edges before any use, and every update sums the two signs
// registered since the last one, less the first three after inj_en rises (the stale one, the
// waiting window's and the one after it). The sum goes through a dead zone into a
// proportional-integral path in 1/16 LSB, whose integral steps 2^ACQUISITION_SHIFT times larger
// while `acquire` is high. EARLY = 1, a ring that ran fast, raises the code, which slows the ring.
module track_filter #(
    parameter int FRACTION = 4,
    parameter int ACQUISITION_SHIFT = 4,
    parameter int RESET_FINE = 64
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       acquire,
    input  logic       load,
    input  logic [6:0] preset,
    input  logic       early,
    input  logic       ref_lost,
    input  logic [3:0] integral_gain,
    input  logic [3:0] proportional_gain,
    input  logic       dead_zone,
    output logic [6:0] fine,
    output logic       first_valid,
    output logic       first_sign,
    output logic       second_valid,
    output logic       second_sign
);

    localparam int WIDTH = 7 + FRACTION;
    localparam int TOP = (128 << FRACTION) - 1;

    // Sign capture on both edges
    logic early_rising;
    logic early_falling;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) early_rising <= 1'b0;
        else early_rising <= early;
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) early_falling <= 1'b0;
        else early_falling <= early;
    end

    // Discard count after enable
    logic [1:0] updates;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) updates <= '0;
        else if (!enable) updates <= '0;
        else if (updates != 2'd3) updates <= updates + 1'b1;
    end

    always_comb begin
        first_valid = enable && !ref_lost && (updates >= 2'd2);
        second_valid = enable && !ref_lost && (updates >= 2'd1);
        first_sign = early_rising;
        second_sign = early_falling;
    end

    // Sign sum and dead zone
    // The falling-edge sign is registered only half a CLK50 period before the update, so the
    // arithmetic is formed for both of its values from the rest over the whole cycle, and the
    // sign only selects the outcome.
    logic signed [2:0] sum [2];
    logic signed [2:0] error [2];

    always_comb begin
        for (int second = 0; second < 2; second++) begin
            sum[second] = 3'sd0;
            if (first_valid) sum[second] = first_sign ? sum[second] + 3'sd1 : sum[second] - 3'sd1;
            if (second_valid) sum[second] = second ? sum[second] + 3'sd1 : sum[second] - 3'sd1;

            if (sum[second] > $signed({1'b0, dead_zone})) error[second] = sum[second] - $signed({1'b0, dead_zone});
            else if (sum[second] < -$signed({1'b0, dead_zone})) error[second] = sum[second] + $signed({1'b0, dead_zone});
            else error[second] = 3'sd0;
        end
    end

    // Integral and proportional paths
    // STEP_WIDTH holds the integral with its largest step, 2 x 15 x 2^ACQUISITION_SHIFT in 1/16 LSB.
    localparam int STEP_WIDTH = WIDTH + 3;
    logic [WIDTH-1:0] integral;
    logic signed [STEP_WIDTH-1:0] integral_step [2];
    logic signed [STEP_WIDTH-1:0] integral_next [2];
    logic signed [STEP_WIDTH-1:0] code_next [2];

    always_comb begin
        for (int second = 0; second < 2; second++) begin
            integral_step[second] = error[second] * $signed({1'b0, integral_gain});
            if (acquire) integral_step[second] = integral_step[second] <<< ACQUISITION_SHIFT;
            integral_next[second] = $signed({3'b000, integral}) + integral_step[second];
            if (integral_next[second] < 0) integral_next[second] = '0;
            if (integral_next[second] > TOP) integral_next[second] = STEP_WIDTH'(TOP);

            code_next[second] = (integral_next[second] + error[second] * $signed({1'b0, proportional_gain})) >>> FRACTION;
            if (code_next[second] < 0) code_next[second] = '0;
            if (code_next[second] > 127) code_next[second] = STEP_WIDTH'(127);
        end
    end

    // The preset loads on a clock edge because an asynchronous load of a variable
    // value does not map to library flops.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            integral <= WIDTH'(RESET_FINE) << FRACTION;
            fine <= 7'(RESET_FINE);
        end else if (load) begin
            integral <= (WIDTH'(preset) << FRACTION) | WIDTH'((1 << (FRACTION - 1)));
            fine <= preset;
        end else if (enable) begin
            integral <= WIDTH'(integral_next[second_sign]);
            fine <= 7'(code_next[second_sign]);
        end
    end

endmodule
