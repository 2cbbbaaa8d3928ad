`timescale 1ps/1ps
// Behavioural window, divider and sampler for the development deck. The divider counts P1
// rising edges (DIV high for half of them), the window opens on the N-th of them and closes a fixed replica delay after
// INJ, and the sampler takes P3's level at INJ's rising edge. The first window after INJ_EN
// is a waiting window armed by a falling INJ edge.
module behavioural_blocks #(
    parameter int N = 10,
    parameter int OPEN_DELAY_PS = 60,
    parameter int CLOSE_DELAY_PS = 333,
    parameter int TIMEOUT_PS = 667,
    parameter int WAIT_TIMEOUT_PS = 8000
) (
    input  logic p1,
    input  logic p3,
    input  logic inj,
    input  logic inj_en,
    output logic sel,
    output logic early,
    output logic ref_lost,
    output logic div
);
    int count = 1;
    logic waiting = 1'b1;
    logic armed = 1'b0;
    logic open_window = 1'b0;
    int opened_at = 0;

    initial begin
        sel = 1'b1;
        early = 1'b0;
        ref_lost = 1'b0;
        div = 1'b0;
    end

    // waiting mode until the first hand-over
    always @(negedge inj_en) begin
        waiting <= 1'b1;
        armed <= 1'b0;
    end

    always @(negedge inj) begin
        if (inj_en && waiting)
            armed <= 1'b1;
    end

    // divider and window opening
    always @(posedge p1) begin
        count <= (count >= N) ? 1 : count + 1;
        div <= (count < N / 2);
        if (inj_en && !ref_lost && !open_window) begin
            if (waiting ? armed : (count + 1 == N || (count >= N && N == 1))) begin
                if (inj) begin
                    ref_lost <= 1'b1;
                end else begin
                    open_window <= 1'b1;
                    sel <= #(OPEN_DELAY_PS) 1'b0;
                    opened_at = $time;
                    fork
                        begin : timeout
                            #(waiting ? WAIT_TIMEOUT_PS : TIMEOUT_PS);
                            if (open_window && !inj && $time - opened_at >= TIMEOUT_PS) begin
                                ref_lost <= 1'b1;
                                open_window <= 1'b0;
                                sel <= 1'b1;
                            end
                        end
                    join_none
                end
            end
        end
    end

    // reference edge: sample, reload, close
    always @(posedge inj) begin
        early <= p3;
        if (open_window) begin
            if (waiting) begin
                count <= 0;
                waiting <= 1'b0;
                armed <= 1'b0;
            end
            #(CLOSE_DELAY_PS);
            sel <= 1'b1;
            open_window <= 1'b0;
        end
    end
endmodule
