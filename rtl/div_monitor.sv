`timescale 1ns / 1ps

// Everything clocked by DIV. A free-running Gray counter gives the sequencer its
// frequency counts, and a silence counter, cleared whenever a heartbeat that toggles
// on every CLK50 edge is seen to change, flags a reference gap in every state. The
// flag is held until the CLK50 side acknowledges it, because that side only runs
// again once the reference has come back.
module div_monitor #(
    parameter int COUNT_WIDTH = 10,
    parameter int GAP_LIMIT = 8
) (
    input  logic                   div,
    input  logic                   rst_n,
    input  logic                   heartbeat,
    input  logic                   gap_ack,
    output logic [COUNT_WIDTH-1:0] gray,
    output logic                   gap
);

    localparam int SILENCE_WIDTH = $clog2(GAP_LIMIT + 1);

    // Reset release
    logic reset_meta;
    logic reset_n;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    // Gray counter
    logic [COUNT_WIDTH-1:0] binary;
    logic [COUNT_WIDTH-1:0] binary_next;

    assign binary_next = binary + 1'b1;

    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end
    end

    // Heartbeat and acknowledge synchronisers
    logic [2:0] beat;
    logic [1:0] ack;

    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n) begin
            beat <= '0;
            ack <= '0;
        end else begin
            beat <= {beat[1:0], heartbeat};
            ack <= {ack[0], gap_ack};
        end
    end

    // Silence counter and gap flag
    logic [SILENCE_WIDTH-1:0] silence;

    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n) begin
            silence <= '0;
            gap <= 1'b0;
        end else begin
            if (beat[2] != beat[1]) silence <= '0;
            else if (silence < SILENCE_WIDTH'(GAP_LIMIT)) silence <= silence + 1'b1;

            if (ack[1]) gap <= 1'b0;
            else if (silence == SILENCE_WIDTH'(GAP_LIMIT)) gap <= 1'b1;
        end
    end

endmodule
