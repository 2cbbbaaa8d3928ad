`timescale 1ns / 1ps

// First lock detector for the tracking loop. Signs are counted in blocks of
// WINDOW samples, and LOCK rises at the end of a block that held at least
// REVERSALS_MIN sign reversals. LOCK falls after RUN_LIMIT equal signs in a
// row or while the fine code sits on a rail, and either event also restarts
// the block, so a block that raises LOCK never saw a rail.
module lock_detect #(
    parameter int WINDOW = 32,
    parameter int REVERSALS_MIN = 2,
    parameter int RUN_LIMIT = 32
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       sign,
    input  logic [6:0] fine,
    output logic       lock
);

    localparam int COUNT_WIDTH = $clog2(WINDOW + 1);
    localparam int RUN_WIDTH = $clog2(RUN_LIMIT + 1);

    logic [COUNT_WIDTH-1:0] samples;
    logic [COUNT_WIDTH-1:0] reversals;
    logic [RUN_WIDTH-1:0] run;
    logic previous_sign;
    logic have_previous;

    // Per-sample events
    logic reversal;
    logic at_rail;
    logic [RUN_WIDTH-1:0] run_next;
    logic [COUNT_WIDTH-1:0] reversals_next;
    logic window_end;
    logic loss;
    logic gain;

    always_comb begin
        reversal = have_previous && (sign != previous_sign);
        at_rail = (fine == 7'd0) || (fine == 7'd127);

        if (reversal || !have_previous) run_next = RUN_WIDTH'(1);
        else if (run < RUN_WIDTH'(RUN_LIMIT)) run_next = run + 1'b1;
        else run_next = run;

        reversals_next = reversals;
        if (reversal && reversals < COUNT_WIDTH'(WINDOW)) reversals_next = reversals + 1'b1;

        window_end = (samples == COUNT_WIDTH'(WINDOW - 1));
        loss = (run_next >= RUN_WIDTH'(RUN_LIMIT)) || at_rail;
        gain = window_end && !loss && (reversals_next >= COUNT_WIDTH'(REVERSALS_MIN));
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            lock <= 1'b0;
            samples <= '0;
            reversals <= '0;
            run <= '0;
            previous_sign <= 1'b0;
            have_previous <= 1'b0;
        end else if (!enable) begin
            lock <= 1'b0;
            samples <= '0;
            reversals <= '0;
            run <= '0;
            have_previous <= 1'b0;
        end else begin
            previous_sign <= sign;
            have_previous <= 1'b1;
            run <= run_next;

            // Block bookkeeping
            if (window_end || loss) begin
                samples <= '0;
                reversals <= '0;
            end else begin
                samples <= samples + 1'b1;
                reversals <= reversals_next;
            end

            if (loss) lock <= 1'b0;
            else if (gain) lock <= 1'b1;
        end
    end

endmodule
