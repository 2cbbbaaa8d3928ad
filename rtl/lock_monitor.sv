`timescale 1ns / 1ps

// Lock judgement on the signs of reference cycles that had a window. Valid signs
// are counted in blocks of BLOCK, and lock is gained once a block holds at least
// `reversals` sign reversals in at least half its length, with the code off its
// rails. A block starts again while a run of equal signs shows the code still
// slewing, so that the first block after an acquisition holds only its limit cycle.
// A run of `loss_run` equal signs or a rail reports a loss, which the sequencer
// acts on.
module lock_monitor #(
    parameter int BLOCK = 32,
    parameter int SLEW_RUN = 16
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       first_valid,
    input  logic       first_sign,
    input  logic       second_valid,
    input  logic       second_sign,
    input  logic [6:0] fine,
    input  logic [5:0] reversals,
    input  logic [6:0] loss_run,
    output logic       gain,
    output logic       run_loss,
    output logic       rail
);

    localparam int BLOCK_WIDTH = $clog2(BLOCK + 2);

    logic [BLOCK_WIDTH-1:0] count;
    logic [5:0] reversal_count;
    logic [6:0] run;
    logic previous;
    logic have_previous;

    // Two signs in order
    logic [BLOCK_WIDTH-1:0] count_next;
    logic [5:0] reversals_next;
    logic [6:0] run_next;
    logic previous_next;
    logic have_next;

    always_comb begin
        count_next = count;
        reversals_next = reversal_count;
        run_next = run;
        previous_next = previous;
        have_next = have_previous;

        if (first_valid) begin
            count_next = count_next + 1'b1;
            if (have_next && first_sign != previous_next) begin
                if (reversals_next != 6'd63) reversals_next = reversals_next + 1'b1;
                run_next = 7'd1;
            end else if (run_next != 7'd127) begin
                run_next = run_next + 1'b1;
            end
            previous_next = first_sign;
            have_next = 1'b1;
        end

        if (second_valid) begin
            count_next = count_next + 1'b1;
            if (have_next && second_sign != previous_next) begin
                if (reversals_next != 6'd63) reversals_next = reversals_next + 1'b1;
                run_next = 7'd1;
            end else if (run_next != 7'd127) begin
                run_next = run_next + 1'b1;
            end
            previous_next = second_sign;
            have_next = 1'b1;
        end
    end

    assign rail = enable && (fine == 7'd0 || fine == 7'd127);
    assign run_loss = enable && (run_next >= loss_run) && (loss_run != 7'd0);
    assign gain = enable && !rail && (count_next >= BLOCK_WIDTH'(BLOCK / 2)) && (reversals_next >= reversals);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count <= '0;
            reversal_count <= '0;
            run <= '0;
            previous <= 1'b0;
            have_previous <= 1'b0;
        end else if (!enable || rail) begin
            count <= '0;
            reversal_count <= '0;
            run <= '0;
            have_previous <= 1'b0;
        end else begin
            run <= run_next;
            previous <= previous_next;
            have_previous <= have_next;
            if (count_next >= BLOCK_WIDTH'(BLOCK) || run_next >= 7'(SLEW_RUN)) begin
                count <= '0;
                reversal_count <= '0;
            end else begin
                count <= count_next;
                reversal_count <= reversals_next;
            end
        end
    end

endmodule
