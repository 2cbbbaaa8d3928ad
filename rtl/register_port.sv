`timescale 1ns / 1ps

// Register block behind a four-wire serial port that CLK50 oversamples. A frame is
// 16 bits, MSB first on rising SCK: write flag, three zero bits, a 4-bit address and
// 8 data bits; a read returns its byte on SDO, changed after each falling SCK. Writes
// land in shadow registers, which are copied to the active ones only when the
// sequencer applies them at a restart with the window closed.
module register_port #(
    parameter int RESET_N_SEL = 2,
    parameter bit RESET_ENABLE = 1'b1,
    parameter bit RESET_OVERRIDE = 1'b0,
    parameter int RESET_BAND = 32,
    parameter int RESET_FINE = 64,
    parameter int RESET_INTEGRAL_GAIN = 1,
    parameter int RESET_PROPORTIONAL_GAIN = 0,
    parameter int RESET_DEAD_ZONE = 1,
    parameter int RESET_LOCK_REVERSALS = 4,
    parameter int RESET_LOSS_RUN = 64
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       sck,
    input  logic       cs_n,
    input  logic       sdi,
    output logic       sdo,

    input  logic       apply,
    input  logic [2:0] state,
    input  logic       lock,
    input  logic       cal_fail,
    input  logic       ref_lost,
    input  logic [5:0] band,
    input  logic [6:0] fine,

    output logic       restart,
    output logic [1:0] n_sel,
    output logic       enable,
    output logic       override,
    output logic [5:0] band_override,
    output logic [6:0] fine_override,
    output logic [3:0] integral_gain,
    output logic [3:0] proportional_gain,
    output logic       dead_zone,
    output logic [5:0] lock_reversals,
    output logic [6:0] loss_run
);

    // Pin synchronisers
    logic [2:0] sck_sync;
    logic [1:0] cs_sync;
    logic [1:0] sdi_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sck_sync <= '0;
            cs_sync <= 2'b11;
            sdi_sync <= '0;
        end else begin
            sck_sync <= {sck_sync[1:0], sck};
            cs_sync <= {cs_sync[0], cs_n};
            sdi_sync <= {sdi_sync[0], sdi};
        end
    end

    logic selected;
    logic sck_rise;
    logic sck_fall;

    assign selected = !cs_sync[1];
    assign sck_rise = selected && sck_sync[1] && !sck_sync[2];
    assign sck_fall = selected && !sck_sync[1] && sck_sync[2];

    // Shadow registers
    logic [1:0] shadow_n_sel;
    logic       shadow_enable;
    logic       shadow_override;
    logic [5:0] shadow_band;
    logic [6:0] shadow_fine;
    logic [3:0] shadow_integral;
    logic [3:0] shadow_proportional;
    logic       shadow_dead_zone;
    logic [5:0] shadow_reversals;
    logic [6:0] shadow_loss_run;
    logic       write_error;

    // Frame
    logic [4:0] bits;
    logic [15:0] frame;
    logic [15:0] frame_next;
    logic [7:0] read_shift;
    logic [7:0] read_data;
    logic [3:0] address;

    assign frame_next = {frame[14:0], sdi_sync[1]};
    assign address = frame_next[3:0];

    always_comb begin
        case (address)
            4'd0: read_data = {2'b00, shadow_override, shadow_enable, 4'd8 + {2'b00, shadow_n_sel}};
            4'd1: read_data = {2'b00, shadow_band};
            4'd2: read_data = {1'b0, shadow_fine};
            4'd3: read_data = {shadow_proportional, shadow_integral};
            4'd4: read_data = {7'd0, shadow_dead_zone};
            4'd5: read_data = {2'b00, shadow_reversals};
            4'd6: read_data = {1'b0, shadow_loss_run};
            4'd8: read_data = {1'b0, write_error, ref_lost, cal_fail, lock, state};
            4'd9: read_data = {2'b00, band};
            4'd10: read_data = {1'b0, fine};
            4'd11: read_data = 4'd8 + {2'b00, n_sel};
            default: read_data = 8'd0;
        endcase
    end

    // Write decode
    logic write_now;
    logic [3:0] write_address;
    logic [7:0] write_data;
    logic n_valid;

    assign write_now = sck_rise && (bits == 5'd15) && frame[14];
    assign write_address = frame_next[11:8];
    assign write_data = frame_next[7:0];
    assign n_valid = (write_data[3:0] >= 4'd8) && (write_data[3:0] <= 4'd10);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bits <= '0;
            frame <= '0;
            read_shift <= '0;
            sdo <= 1'b0;
        end else if (!selected) begin
            bits <= '0;
            read_shift <= '0;
            sdo <= 1'b0;
        end else begin
            if (sck_rise) begin
                frame <= frame_next;
                if (bits != 5'd16) bits <= bits + 1'b1;
                if (bits == 5'd7) read_shift <= read_data;
            end
            if (sck_fall && bits >= 5'd8 && bits <= 5'd15) begin
                sdo <= read_shift[7];
                read_shift <= {read_shift[6:0], 1'b0};
            end
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            shadow_n_sel <= 2'(RESET_N_SEL);
            shadow_enable <= RESET_ENABLE;
            shadow_override <= RESET_OVERRIDE;
            shadow_band <= 6'(RESET_BAND);
            shadow_fine <= 7'(RESET_FINE);
            shadow_integral <= 4'(RESET_INTEGRAL_GAIN);
            shadow_proportional <= 4'(RESET_PROPORTIONAL_GAIN);
            shadow_dead_zone <= 1'(RESET_DEAD_ZONE);
            shadow_reversals <= 6'(RESET_LOCK_REVERSALS);
            shadow_loss_run <= 7'(RESET_LOSS_RUN);
            write_error <= 1'b0;
            restart <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (write_now) begin
                case (write_address)
                    4'd0: begin
                        if (n_valid) begin
                            shadow_n_sel <= 2'(write_data[3:0] - 4'd8);
                            shadow_enable <= write_data[4];
                            shadow_override <= write_data[5];
                        end else begin
                            write_error <= 1'b1;
                        end
                    end
                    4'd1: shadow_band <= write_data[5:0];
                    4'd2: shadow_fine <= write_data[6:0];
                    4'd3: {shadow_proportional, shadow_integral} <= write_data;
                    // a two-sign sum never exceeds 2, so a dead zone over 1 would freeze the filter
                    4'd4: begin
                        if (write_data <= 8'd1) shadow_dead_zone <= write_data[0];
                        else write_error <= 1'b1;
                    end
                    4'd5: shadow_reversals <= write_data[5:0];
                    4'd6: shadow_loss_run <= write_data[6:0];
                    4'd7: begin
                        restart <= write_data[0];
                        if (write_data[1]) write_error <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    // Active registers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            n_sel <= 2'(RESET_N_SEL);
            enable <= RESET_ENABLE;
            override <= RESET_OVERRIDE;
            band_override <= 6'(RESET_BAND);
            fine_override <= 7'(RESET_FINE);
            integral_gain <= 4'(RESET_INTEGRAL_GAIN);
            proportional_gain <= 4'(RESET_PROPORTIONAL_GAIN);
            dead_zone <= 1'(RESET_DEAD_ZONE);
            lock_reversals <= 6'(RESET_LOCK_REVERSALS);
            loss_run <= 7'(RESET_LOSS_RUN);
        end else if (apply) begin
            n_sel <= shadow_n_sel;
            enable <= shadow_enable;
            override <= shadow_override;
            band_override <= shadow_band;
            fine_override <= shadow_fine;
            integral_gain <= shadow_integral;
            proportional_gain <= shadow_proportional;
            dead_zone <= shadow_dead_zone;
            lock_reversals <= shadow_reversals;
            loss_run <= shadow_loss_run;
        end
    end

endmodule
