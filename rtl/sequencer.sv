`timescale 1ns / 1ps

// Start-up sequencer. After BIAS it finds band[5:0] by successive approximation on
// 1.1 us counts of DIV (which runs at f_ref when the ring is on frequency), then
// sets the fine code from the slope between two 2 us counts, aimed FINE_AIM_PPM
// fast, and hands over to TRACK with injection on; CAL_FAIL ends a calibration
// that cannot succeed. Every restart passes through BIAS with the window closed,
// where loss_clr is pulsed and the shadow registers are applied, while the bias and
// the ring keep running on the held codes. A count that a reference gap may have
// stretched is taken again.
module sequencer #(
    parameter int BIAS_CYCLES = 100,
    parameter int SETTLE_CYCLES = 2,
    parameter int BAND_CYCLES = 55,
    parameter int BAND_AIM_PPM = 13000,
    parameter int BAND_TOLERANCE = 6,
    parameter int FINE_CYCLES = 100,
    parameter int FINE_AIM_PPM = 8000,
    parameter int FINE_LOW = 32,
    parameter int FINE_HIGH = 96,
    parameter int LOSS_CLEAR_CYCLES = 4,
    parameter int RESET_BAND = 32,
    parameter int COUNT_WIDTH = 10
) (
    input  logic                   clk,
    input  logic                   reset_n,
    input  logic [COUNT_WIDTH-1:0] div_count,
    input  logic                   gap_event,
    input  logic                   ref_lost,
    input  logic                   restart_request,
    input  logic                   enable,
    input  logic                   override,
    input  logic [5:0]             band_override,
    input  logic [6:0]             fine_override,
    input  logic [6:0]             fine,
    input  logic                   lock_gain,
    input  logic                   lock_run_loss,
    input  logic                   lock_rail,
    output logic [2:0]             state,
    output logic [5:0]             band,
    output logic                   fine_load,
    output logic [6:0]             fine_preset,
    output logic                   apply,
    output logic                   bias_en,
    output logic                   inj_en,
    output logic                   loss_clr,
    output logic                   lock,
    output logic                   cal_fail
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] BIAS = 3'd1;
    localparam logic [2:0] BAND = 3'd2;
    localparam logic [2:0] FINE = 3'd3;
    localparam logic [2:0] TRACK = 3'd4;
    localparam logic [2:0] LOCKED = 3'd5;
    localparam logic [2:0] FAIL = 3'd6;

    // DIV runs at f_ref on frequency, two edges a CLK50 cycle; targets in 1/64 count
    localparam int BAND_TARGET = 128 * BAND_CYCLES + (128 * BAND_CYCLES / 100) * BAND_AIM_PPM / 10000;
    localparam int FINE_TARGET = 128 * FINE_CYCLES + (128 * FINE_CYCLES / 100) * FINE_AIM_PPM / 10000;
    localparam int TOLERANCE = 64 * BAND_TOLERANCE;
    localparam int TIMER_WIDTH = 8;
    localparam int ERROR_WIDTH = COUNT_WIDTH + 8;

    logic [TIMER_WIDTH-1:0] timer;
    logic [2:0] bit_index;
    logic [1:0] fine_phase;
    logic [COUNT_WIDTH-1:0] count_start;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] count_low;
    logic [COUNT_WIDTH-1:0] count_high;

    assign count = div_count - count_start;

    // Measurement timing
    logic count_begin;
    logic count_end;
    int measure_cycles;

    always_comb begin
        measure_cycles = (state == BAND) ? BAND_CYCLES : FINE_CYCLES;
        count_begin = (timer == TIMER_WIDTH'(SETTLE_CYCLES));
        count_end = (timer == TIMER_WIDTH'(SETTLE_CYCLES + measure_cycles));
    end

    // Reference gaps in a count
    // A missing reference edge stretches one CLK50 cycle, and from two missing edges on, with the
    // ring near its aim, that cycle holds at least two DIV edges more than the fewest of the
    // count, which a count of silent DIV edges does not tell reliably from a ring 7 % fast. Such
    // a count is taken again.
    logic [COUNT_WIDTH-1:0] previous_count;
    logic [COUNT_WIDTH-1:0] step_wide;
    logic [3:0] step;
    logic [3:0] step_min;
    logic [3:0] step_max;
    logic stretched;

    always_comb begin
        step_wide = div_count - previous_count;
        step = (step_wide > COUNT_WIDTH'(15)) ? 4'd15 : 4'(step_wide);
        stretched = ({1'b0, step_max} > {1'b0, step_min} + 5'd1) || ({1'b0, step} > {1'b0, step_min} + 5'd1)
                    || ({1'b0, step} + 5'd1 < {1'b0, step_max});
    end

    // Band decision
    logic signed [ERROR_WIDTH-1:0] band_error;
    logic band_fast;
    logic signed [ERROR_WIDTH-1:0] kept_error;
    logic kept_valid;
    logic signed [ERROR_WIDTH-1:0] fast_error;
    logic fast_valid;
    logic signed [ERROR_WIDTH-1:0] below_error;
    logic below_valid;
    logic signed [ERROR_WIDTH-1:0] above_error;
    logic above_valid;
    logic take_above;
    logic band_fail;

    always_comb begin
        band_error = ERROR_WIDTH'(64 * int'(count) - BAND_TARGET);
        band_fast = band_error > 0;
    end

    // The search ends on the band below the aim (the last trial that did not read fast) and
    // has always counted the band above it too (the last trial that read fast), except at
    // band 0 and band 63. It keeps the band below, which leaves the fine code its room to
    // follow a warming die, unless that band is out of the fine step's reach, as it can be
    // near the bottom where a band step is wider than half the fine span. Then it takes the
    // nearer of the two. A ring too fast at band 0 is left to the fine step's rail check.
    always_comb begin
        below_valid = !band_fast || kept_valid;
        below_error = band_fast ? kept_error : band_error;
        above_valid = band_fast || fast_valid;
        above_error = band_fast ? band_error : fast_error;
        if (!above_valid) take_above = 1'b0;
        else if (!below_valid) take_above = above_error <= TOLERANCE;
        else if (below_error >= -TOLERANCE) take_above = 1'b0;
        else take_above = above_error < -below_error;
        band_fail = !take_above && below_valid && below_error < -TOLERANCE;
    end

    // Fine code by successive approximation on the line through both counts
    logic signed [COUNT_WIDTH+1:0] slope;
    logic signed [8:0] trial_offset;
    logic signed [COUNT_WIDTH+10:0] trial_product;
    logic signed [COUNT_WIDTH+10:0] fine_room;
    logic [6:0] trial;
    logic [6:0] fine_next;

    always_comb begin
        slope = $signed({2'b00, count_low}) - $signed({2'b00, count_high});
        trial = fine_preset | (7'd1 << bit_index);
        trial_offset = $signed({2'b00, trial}) - 9'sd32;
        trial_product = slope * trial_offset;
        fine_room = $signed({5'd0, count_low, 6'd0}) - (COUNT_WIDTH + 11)'(FINE_TARGET);
        fine_next = (trial_product <= fine_room) ? trial : fine_preset;
    end

    // Restart requests
    logic restart;

    always_comb begin
        restart = restart_request;
        if (gap_event && state != IDLE && state != FAIL) restart = 1'b1;
        if ((state == TRACK || state == LOCKED) && (ref_lost || lock_rail)) restart = 1'b1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            previous_count <= '0;
            step_min <= 4'd15;
            step_max <= 4'd0;
        end else begin
            previous_count <= div_count;
            if (count_begin) begin
                step_min <= 4'd15;
                step_max <= 4'd0;
            end else begin
                if (step < step_min) step_min <= step;
                if (step > step_max) step_max <= step;
            end
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= BIAS;
            timer <= '0;
            bit_index <= '0;
            fine_phase <= '0;
            count_start <= '0;
            count_low <= '0;
            count_high <= '0;
            kept_error <= '0;
            kept_valid <= 1'b0;
            fast_error <= '0;
            fast_valid <= 1'b0;
            band <= 6'(RESET_BAND);
            fine_load <= 1'b0;
            fine_preset <= 7'd64;
            apply <= 1'b0;
        end else begin
            fine_load <= 1'b0;
            apply <= 1'b0;

            if (restart) begin
                state <= BIAS;
                timer <= '0;
            end else begin
                case (state)
                    IDLE: timer <= '0;

                    BIAS: begin
                        timer <= timer + 1'b1;
                        if (timer == TIMER_WIDTH'(1)) apply <= 1'b1;
                        if (timer >= TIMER_WIDTH'(BIAS_CYCLES - 1) && timer >= TIMER_WIDTH'(LOSS_CLEAR_CYCLES + 1)) begin
                            timer <= '0;
                            if (!enable) begin
                                state <= IDLE;
                            end else if (override) begin
                                state <= TRACK;
                                band <= band_override;
                                fine_preset <= fine_override;
                                fine_load <= 1'b1;
                            end else begin
                                state <= BAND;
                                bit_index <= 3'd5;
                                kept_valid <= 1'b0;
                                fast_valid <= 1'b0;
                                band <= 6'b100000;
                                fine_preset <= 7'd64;
                                fine_load <= 1'b1;
                            end
                        end
                    end

                    BAND: begin
                        timer <= timer + 1'b1;
                        if (count_begin) count_start <= div_count;
                        if (count_end) timer <= '0;
                        if (count_end && !stretched) begin
                            if (band_fast) begin
                                fast_error <= band_error;
                                fast_valid <= 1'b1;
                            end else begin
                                kept_error <= band_error;
                                kept_valid <= 1'b1;
                            end
                            if (bit_index == 3'd0) begin
                                if (band_fail) begin
                                    state <= FAIL;
                                end else begin
                                    if (take_above && !band_fast) band <= band + 1'b1;
                                    else if (!take_above && band_fast) band[0] <= 1'b0;
                                    state <= FINE;
                                    fine_phase <= 2'd0;
                                    fine_preset <= 7'(FINE_LOW);
                                    fine_load <= 1'b1;
                                end
                            end else begin
                                if (band_fast) band[bit_index] <= 1'b0;
                                bit_index <= bit_index - 1'b1;
                                band[bit_index - 1'b1] <= 1'b1;
                            end
                        end
                    end

                    FINE: begin
                        case (fine_phase)
                            2'd0: begin
                                timer <= timer + 1'b1;
                                if (count_begin) count_start <= div_count;
                                if (count_end) timer <= '0;
                                if (count_end && !stretched) begin
                                    count_low <= count;
                                    fine_phase <= 2'd1;
                                    fine_preset <= 7'(FINE_HIGH);
                                    fine_load <= 1'b1;
                                end
                            end
                            2'd1: begin
                                timer <= timer + 1'b1;
                                if (count_begin) count_start <= div_count;
                                if (count_end) timer <= '0;
                                if (count_end && !stretched) begin
                                    count_high <= count;
                                    if ($signed({1'b0, count_low}) <= $signed({1'b0, count})) begin
                                        state <= FAIL;
                                    end else begin
                                        fine_phase <= 2'd2;
                                        fine_preset <= 7'd0;
                                        bit_index <= 3'd6;
                                    end
                                end
                            end
                            default: begin
                                fine_preset <= fine_next;
                                if (bit_index == 3'd0) begin
                                    fine_load <= 1'b1;
                                    if (fine_next == 7'd0 || fine_next == 7'd127) state <= FAIL;
                                    else state <= TRACK;
                                end else begin
                                    bit_index <= bit_index - 1'b1;
                                end
                            end
                        endcase
                    end

                    TRACK: if (lock_gain) state <= LOCKED;

                    LOCKED: if (lock_run_loss) state <= TRACK;

                    default: ;
                endcase
            end
        end
    end

    // Registered outputs, one cycle behind the state
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bias_en <= 1'b0;
            inj_en <= 1'b0;
            loss_clr <= 1'b1;
            lock <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            bias_en <= state != IDLE;
            inj_en <= !restart && (state == TRACK || state == LOCKED);
            loss_clr <= restart || (state == BIAS && timer < TIMER_WIDTH'(LOSS_CLEAR_CYCLES));
            lock <= !restart && state == LOCKED;
            cal_fail <= !restart && state == FAIL;
        end
    end

endmodule
