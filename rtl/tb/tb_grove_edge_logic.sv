`timescale 1ns / 1ps

// Self-checking testbench of the logic top, started through the overrides
module tb_grove_edge_logic;

    // Clocks
    logic clk50 = 1'b0;
    logic div = 1'b0;
    bit clock_on = 1'b0;
    bit div_on = 1'b1;

    always #10 if (clock_on) clk50 = ~clk50;
    always #5 if (div_on) div = ~div;

    // Logic under test
    logic       rst_n = 1'b1;
    logic       early = 1'b0;
    logic       ref_lost = 1'b1;
    logic       sck = 1'b0;
    logic       cs_n = 1'b1;
    logic       sdi = 1'b0;
    logic [5:0] band;
    logic [6:0] fine;
    logic [1:0] nsel;
    logic       inj_en;
    logic       loss_clr;
    logic       bias_en;
    logic       lock;
    logic       cal_fail;
    logic       sdo;

    grove_edge_logic #(
        .RESET_OVERRIDE(1),
        .RESET_BAND(40),
        .RESET_FINE(64),
        .BIAS_CYCLES(6)
    ) dut (
        .clk50(clk50),
        .rst_n(rst_n),
        .early(early),
        .div(div),
        .ref_lost(ref_lost),
        .sck(sck),
        .cs_n(cs_n),
        .sdi(sdi),
        .band(band),
        .fine(fine),
        .nsel(nsel),
        .inj_en(inj_en),
        .loss_clr(loss_clr),
        .bias_en(bias_en),
        .lock(lock),
        .cal_fail(cal_fail),
        .sdo(sdo)
    );

    // The window block clears REF_LOST on loss_clr
    always @(posedge loss_clr) ref_lost = 1'b0;

    // Sampler: a sign lands 6 ns after each CLK50 edge, as after a rising reference edge
    localparam int SIGNS_LOW = 0;
    localparam int SIGNS_HIGH = 1;
    localparam int SIGNS_ALTERNATE = 2;
    int sign_mode = SIGNS_LOW;

    always @(clk50) begin
        #6;
        case (sign_mode)
            SIGNS_LOW: early = 1'b0;
            SIGNS_HIGH: early = 1'b1;
            default: early = ~early;
        endcase
    end

    // Bookkeeping
    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;
    int select_changes_with_injection = 0;
    bit case_ok;
    string case_name;

    task automatic begin_case(input string name);
        case_name = name;
        case_ok = 1'b1;
    endtask

    task automatic expect_true(input bit condition, input string message);
        if (!condition) begin
            if (case_ok) $display("FAIL %s", case_name);
            $display("     %s (t = %0t, fine = %0d, lock = %0b)", message, $time, fine, lock);
            case_ok = 1'b0;
        end
    endtask

    task automatic end_case();
        if (case_ok) begin
            passed++;
            $display("PASS %s", case_name);
        end else begin
            failed++;
        end
    endtask

    // Icarus returns 1 from $isunknown on a concatenation, so the reduction XOR is compared with X
    always @(negedge clk50) begin
        if ((^{band, fine, nsel, inj_en, loss_clr, bias_en, lock, cal_fail, sdo}) === 1'bx) unknown_outputs++;
    end

    always @(nsel) if (inj_en === 1'b1) select_changes_with_injection++;

    task automatic cycles(input int count);
        repeat (count) @(posedge clk50);
    endtask

    // Waits at most `limit` cycles for an output to reach a level
    localparam int UNTIL_INJECTION = 0;
    localparam int UNTIL_LOCK = 1;
    localparam int UNTIL_N9 = 2;

    function automatic bit reached(input int what);
        case (what)
            UNTIL_INJECTION: return inj_en === 1'b1;
            UNTIL_LOCK: return lock === 1'b1;
            default: return nsel === 2'd1;
        endcase
    endfunction

    task automatic wait_for(input int what, input int limit);
        int count = 0;
        while (!reached(what) && count < limit) begin
            @(posedge clk50);
            count++;
        end
        expect_true(reached(what), $sformatf("output %0d not reached in %0d cycles", what, limit));
    endtask

    task automatic restart_from_reset();
        @(negedge clk50);
        rst_n = 1'b0;
        ref_lost = 1'b1;
        cycles(3);
        @(negedge clk50);
        rst_n = 1'b1;
        wait_for(UNTIL_INJECTION, 40);
        @(negedge clk50);
    endtask

    // Serial port at 5 MHz
    task automatic frame(input bit write, input logic [3:0] address, input logic [7:0] data,
                         output logic [7:0] read);
        logic [15:0] word;
        word = {write, 3'b000, address, data};
        read = '0;
        cs_n = 1'b0;
        #100;
        for (int i = 15; i >= 0; i--) begin
            sdi = word[i];
            #100;
            sck = 1'b1;
            if (i < 8) read = {read[6:0], sdo};
            #100;
            sck = 1'b0;
        end
        #100;
        cs_n = 1'b1;
        #200;
    endtask

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        logic [7:0] ignored;
        frame(1'b1, address, data, ignored);
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        frame(1'b0, address, 8'd0, data);
    endtask

    // A refused write keeps the old value and sets the error bit until it is cleared
    task automatic write_refused(input logic [3:0] address, input logic [7:0] data, input logic [7:0] kept);
        logic [7:0] value;
        write_register(address, data);
        read_register(address, value);
        expect_true(value === kept, $sformatf("register %0d reads %h after a refused write of %h", address, value, data));
        read_register(4'd8, value);
        expect_true(value[6] === 1'b1, "error bit not set");
        write_register(4'd7, 8'h02);
        read_register(4'd8, value);
        expect_true(value[6] === 1'b0, "error bit not cleared");
    endtask

    initial begin
        logic [6:0] previous;
        logic [6:0] locked_from;
        logic [6:0] locked_to;
        logic [7:0] value;
        bit monotonic;
        bit moved;
        bit restarted;
        bit bias_low;
        int count;

        // Reset with no clock
        // An initialiser makes no edge, so reset is asserted as a falling edge
        begin_case("outputs known in reset with no clock");
        #1;
        rst_n = 1'b0;
        #4;
        expect_true((^{band, fine, nsel, inj_en, loss_clr, bias_en, lock, cal_fail, sdo}) !== 1'bx,
                    "an output is unknown");
        expect_true(loss_clr === 1'b1 && inj_en === 1'b0 && bias_en === 1'b0 && lock === 1'b0,
                    "reset levels of loss_clr, inj_en, bias_en or LOCK");
        expect_true(band === 6'd40 && fine === 7'd64 && nsel === 2'd2, "preset codes or N not out in reset");
        end_case();

        begin_case("override start reaches TRACK with the preset codes");
        clock_on = 1'b1;
        cycles(2);
        @(negedge clk50);
        rst_n = 1'b1;
        wait_for(UNTIL_INJECTION, 40);
        expect_true(bias_en === 1'b1 && cal_fail === 1'b0, "bias off or CAL_FAIL");
        expect_true(band === 6'd40 && fine === 7'd64, "codes moved before TRACK");
        expect_true(ref_lost === 1'b0, "REF_LOST was not cleared");
        end_case();

        begin_case("loop settings read back their reset values");
        sign_mode = SIGNS_ALTERNATE;
        read_register(4'd3, value);
        expect_true(value === 8'h01, $sformatf("GAINS reads %h", value));
        read_register(4'd4, value);
        expect_true(value === 8'd1, $sformatf("DEAD_ZONE reads %0d", value));
        read_register(4'd5, value);
        expect_true(value === 8'd4, $sformatf("LOCK_REVERSALS reads %0d", value));
        read_register(4'd6, value);
        expect_true(value === 8'd64, $sformatf("LOSS_RUN reads %0d", value));
        end_case();

        // Filter direction and rate
        begin_case("EARLY = 1 raises the code by 1 LSB an update in TRACK");
        sign_mode = SIGNS_HIGH;
        restart_from_reset();
        expect_true(fine === 7'd64, "code moved on the discarded signs");
        monotonic = 1'b1;
        previous = fine;
        repeat (20) begin
            @(negedge clk50);
            if (fine < previous) monotonic = 1'b0;
            previous = fine;
        end
        expect_true(monotonic, "code went down on EARLY = 1");
        expect_true(fine >= 7'd82 && fine <= 7'd84, $sformatf("code %0d after 20 updates", fine));
        end_case();

        begin_case("EARLY = 0 lowers the code by 1 LSB an update in TRACK");
        sign_mode = SIGNS_LOW;
        restart_from_reset();
        monotonic = 1'b1;
        previous = fine;
        repeat (20) begin
            @(negedge clk50);
            if (fine > previous) monotonic = 1'b0;
            previous = fine;
        end
        expect_true(monotonic, "code went up on EARLY = 0");
        expect_true(fine >= 7'd44 && fine <= 7'd46, $sformatf("code %0d after 20 updates", fine));
        end_case();

        begin_case("signs alternating every reference cycle hold the code");
        sign_mode = SIGNS_ALTERNATE;
        restart_from_reset();
        moved = 1'b0;
        repeat (200) begin
            @(negedge clk50);
            if (fine !== 7'd64) moved = 1'b1;
        end
        expect_true(!moved, "code moved");
        end_case();

        // Lock judgement
        begin_case("LOCK rises on reversals and falls after 64 equal signs");
        expect_true(lock === 1'b1, "LOCK did not rise on alternating signs");
        locked_from = fine;
        sign_mode = SIGNS_HIGH;
        count = 0;
        while (lock === 1'b1 && count < 80) begin
            @(posedge clk50);
            count++;
        end
        locked_to = fine;
        expect_true(lock === 1'b0, "LOCK held through equal signs");
        expect_true(count >= 31 && count <= 35, $sformatf("LOCK fell %0d updates into equal signs", count));
        expect_true(inj_en === 1'b1, "injection stopped on a run of equal signs");
        end_case();

        // Gears: 1/16 LSB an update in LOCKED, 16 times that in TRACK
        begin_case("the code moves 1/16 LSB an update in LOCKED and 1 LSB in TRACK");
        expect_true(locked_to >= locked_from + 7'd1 && locked_to <= locked_from + 7'd3,
                    $sformatf("code went from %0d to %0d while LOCK was high", locked_from, locked_to));
        cycles(8);
        expect_true(fine >= locked_to + 7'd7 && fine <= locked_to + 7'd9,
                    $sformatf("code went from %0d to %0d in 8 updates after LOCK fell", locked_to, fine));
        end_case();

        begin_case("LOCK is gated by REF_LOST with the clock stopped");
        sign_mode = SIGNS_ALTERNATE;
        wait_for(UNTIL_LOCK, 60);
        @(negedge clk50);
        clock_on = 1'b0;
        #15;
        ref_lost = 1'b1;
        #1;
        expect_true(lock === 1'b0, "LOCK high while REF_LOST is high");
        #500;
        restarted = 1'b0;
        bias_low = 1'b0;
        clock_on = 1'b1;
        repeat (10) begin
            @(posedge clk50);
            if (dut.state == 3'd1) restarted = 1'b1;
            if (bias_en !== 1'b1) bias_low = 1'b1;
        end
        expect_true(restarted, "no restart at BIAS after the reference returned");
        expect_true(!bias_low, "bias_en fell in the restart");
        expect_true(ref_lost === 1'b0, "loss_clr did not clear REF_LOST");
        wait_for(UNTIL_INJECTION, 40);
        end_case();

        begin_case("a reference gap seen by DIV restarts the sequencer");
        wait_for(UNTIL_LOCK, 60);
        @(negedge clk50);
        clock_on = 1'b0;
        #400;
        clock_on = 1'b1;
        restarted = 1'b0;
        repeat (10) begin
            @(posedge clk50);
            if (dut.state == 3'd1) restarted = 1'b1;
        end
        expect_true(restarted, "no restart after the gap");
        wait_for(UNTIL_INJECTION, 40);
        end_case();

        // Registers
        begin_case("a write of N takes effect only through a restart");
        wait_for(UNTIL_LOCK, 60);
        write_register(4'd0, 8'h39);
        cycles(50);
        expect_true(nsel === 2'd2 && lock === 1'b1, "N moved or LOCK fell on the write");
        read_register(4'd0, value);
        expect_true(value === 8'h39, $sformatf("CONTROL reads %h", value));
        write_register(4'd7, 8'h01);
        wait_for(UNTIL_N9, 20);
        expect_true(nsel === 2'd1, "N is not 9 after the restart");
        expect_true(select_changes_with_injection == 0, "nsel changed with injection on");
        wait_for(UNTIL_INJECTION, 40);
        read_register(4'd11, value);
        expect_true(value === 8'd9, $sformatf("N reads %0d", value));
        end_case();

        begin_case("a write of N = 11 is refused with the error bit");
        write_refused(4'd0, 8'h3B, 8'h39);
        expect_true(nsel === 2'd1, "N moved");
        end_case();

        begin_case("a dead zone over 1 is refused with the error bit");
        write_refused(4'd4, 8'd2, 8'd1);
        write_register(4'd4, 8'd0);
        read_register(4'd4, value);
        expect_true(value === 8'd0, $sformatf("DEAD_ZONE reads %0d after a write of 0", value));
        read_register(4'd8, value);
        expect_true(value[6] === 1'b0, "error bit set by a write of 0");
        end_case();

        begin_case("no unknown output after reset");
        expect_true(unknown_outputs == 0, $sformatf("%0d samples with X or Z", unknown_outputs));
        end_case();

        if (failed > 0) $fatal(1, "testbench failed");
        $finish(0);
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
