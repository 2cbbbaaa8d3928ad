`timescale 1ns / 1ps

// Self-checking testbench for the tracking filter, the lock detector and loop_logic
module tb_tracking_filter;

    localparam time PERIOD = 20ns;

    logic clk50 = 1'b0;
    always #(PERIOD / 2) clk50 = ~clk50;

    // Loop logic under test
    logic       rst_n = 1'b0;
    logic       early = 1'b0;
    logic [6:0] fine_init = 7'd64;
    logic [6:0] fine;
    logic       inj_en;
    logic       lock;
    logic       loss_clr;

    loop_logic dut (
        .clk50(clk50),
        .rst_n(rst_n),
        .early(early),
        .fine_init(fine_init),
        .fine(fine),
        .inj_en(inj_en),
        .lock(lock),
        .loss_clr(loss_clr)
    );

    // Filter with a proportional step
    logic       step_reset_n = 1'b0;
    logic       step_enable = 1'b0;
    logic       step_early = 1'b0;
    logic [6:0] step_fine;
    logic       step_synced;

    tracking_filter #(.PROPORTIONAL_STEP(2)) step_filter (
        .clk(clk50),
        .reset_n(step_reset_n),
        .enable(step_enable),
        .early(step_early),
        .fine_init(7'd64),
        .fine(step_fine),
        .early_synced(step_synced)
    );

    // Bookkeeping
    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;
    bit case_ok;
    string case_name;
    bit watch_unknown = 1'b0;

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

    // Unknown output monitor. Icarus 13 returns 1 from $isunknown on a
    // concatenation, so the reduction XOR is compared with X instead.
    always @(negedge clk50) begin
        if (watch_unknown && (^{fine, inj_en, lock, loss_clr}) === 1'bx) unknown_outputs++;
    end

    // Stimulus helpers. Inputs change on falling edges, away from the sampling edge.
    task automatic cycles(input int count);
        repeat (count) @(negedge clk50);
    endtask

    task automatic apply_reset(input logic [6:0] preset);
        @(negedge clk50);
        rst_n = 1'b0;
        fine_init = preset;
        cycles(3);
        rst_n = 1'b1;
    endtask

    task automatic wait_for_tracking();
        while (!dut.track_enable) @(negedge clk50);
    endtask

    // Waits, at most 20 cycles, for the code to leave a rail.
    task automatic wait_off_rail(input logic [6:0] rail);
        repeat (20) begin
            if (fine !== rail) break;
            @(negedge clk50);
        end
    endtask

    task automatic drive_alternating(input int count);
        repeat (count) begin
            early = ~early;
            @(negedge clk50);
        end
    endtask

    // Closed loop around a memoryless ring model: the ring runs fast while the
    // applied code is below the target, and the code reaches the ring one
    // CLK50 cycle after it leaves the logic.
    bit plant_on = 1'b0;
    real plant_target = 64.0;
    logic [6:0] applied_code = 7'd64;

    always @(negedge clk50) begin
        if (plant_on) begin
            early <= (real'(applied_code) < plant_target);
            applied_code <= fine;
        end
    end

    task automatic settle_case(input string name, input logic [6:0] preset, input real target);
        int settle_updates;
        int lock_updates;
        int low_limit;
        int high_limit;
        bit settled;

        begin_case(name);
        applied_code = preset;
        plant_target = target;
        apply_reset(preset);
        plant_on = 1'b1;
        wait_for_tracking();

        low_limit = $rtoi(target) - 1;
        high_limit = $rtoi(target) + 2;
        settle_updates = -1;
        lock_updates = -1;
        for (int i = 0; i < 400; i++) begin
            @(negedge clk50);
            settled = (fine >= low_limit + 1) && (fine <= high_limit - 1);
            if (settle_updates < 0 && settled) settle_updates = i + 1;
            if (lock_updates < 0 && lock) lock_updates = i + 1;
            if (i >= 50) expect_true(fine >= low_limit && fine <= high_limit, "code left the band around the target");
        end
        $display("     settle %0d updates, lock %0d updates", settle_updates, lock_updates);
        expect_true(settle_updates > 0 && settle_updates <= 40, "did not settle within 40 updates (0.8 us)");
        expect_true(lock_updates > 0 && lock_updates <= 150, "LOCK did not rise within 150 updates");
        expect_true(lock, "LOCK fell while tracking");
        plant_on = 1'b0;
        end_case();
    endtask

    initial begin
        logic [6:0] previous;
        logic [6:0] start_code;
        logic [8:0] held_integral;
        bit monotonic;
        bit wrapped;
        int count;

        // Preset
        begin_case("preset loaded at reset");
        fine_init = 7'd37;
        cycles(3);
        expect_true(fine === 7'd37, "preset 37 not loaded while reset is held");
        watch_unknown = 1'b1;
        apply_reset(7'd90);
        expect_true(fine === 7'd90, "preset 90 not loaded while reset is held");
        early = 1'b1;
        wait_for_tracking();
        expect_true(fine === 7'd90, "code moved before tracking started");
        end_case();

        // Start-up
        begin_case("inj_en rises a few cycles after reset");
        @(negedge clk50);
        rst_n = 1'b0;
        #1;
        expect_true(inj_en === 1'b0 && lock === 1'b0, "reset is not asynchronous");
        cycles(3);
        rst_n = 1'b1;
        count = 0;
        while (inj_en !== 1'b1 && count < 20) begin
            @(negedge clk50);
            count++;
        end
        expect_true(inj_en === 1'b1, "inj_en never rose");
        expect_true(count >= 3 && count <= 8, $sformatf("inj_en rose after %0d cycles", count));
        expect_true(loss_clr === 1'b0, "loss_clr is not held low");
        end_case();

        // Direction
        begin_case("EARLY = 1 raises the code");
        early = 1'b1;
        apply_reset(7'd64);
        wait_for_tracking();
        monotonic = 1'b1;
        previous = fine;
        repeat (40) begin
            @(negedge clk50);
            if (fine < previous) monotonic = 1'b0;
            previous = fine;
        end
        expect_true(monotonic, "code went down on EARLY = 1");
        expect_true(fine >= 7'd80 && fine <= 7'd83, "integral rate is not 1/2 LSB an update");
        end_case();

        begin_case("EARLY = 0 lowers the code");
        early = 1'b0;
        apply_reset(7'd64);
        wait_for_tracking();
        monotonic = 1'b1;
        previous = fine;
        repeat (40) begin
            @(negedge clk50);
            if (fine > previous) monotonic = 1'b0;
            previous = fine;
        end
        expect_true(monotonic, "code went up on EARLY = 0");
        expect_true(fine >= 7'd44 && fine <= 7'd47, "integral rate is not 1/2 LSB an update");
        end_case();

        // Rails
        begin_case("code clamps at the top rail");
        early = 1'b1;
        apply_reset(7'd120);
        wait_for_tracking();
        wrapped = 1'b0;
        previous = fine;
        repeat (80) begin
            @(negedge clk50);
            if (fine < previous) wrapped = 1'b1;
            previous = fine;
        end
        expect_true(!wrapped && fine === 7'd127, "code did not stop at 127");
        early = 1'b0;
        wait_off_rail(7'd127);
        expect_true(fine === 7'd126, "code did not leave the top rail by one LSB");
        end_case();

        begin_case("code clamps at the bottom rail");
        early = 1'b0;
        apply_reset(7'd5);
        wait_for_tracking();
        wrapped = 1'b0;
        repeat (80) begin
            @(negedge clk50);
            if (fine > 7'd5) wrapped = 1'b1;
        end
        expect_true(!wrapped && fine === 7'd0, "code did not stop at 0");
        early = 1'b1;
        wait_off_rail(7'd0);
        expect_true(fine === 7'd1, "code did not leave the bottom rail by one LSB");
        end_case();

        // Dead zone
        begin_case("dead zone holds the integral on alternating signs");
        apply_reset(7'd64);
        wait_for_tracking();
        held_integral = dut.filter.accumulator;
        for (int i = 0; i < 200; i++) begin
            early = ~early;
            @(negedge clk50);
            expect_true(fine === 7'd64 && dut.filter.accumulator === held_integral, "integral moved on alternating signs");
        end
        for (int i = 0; i < 200; i++) begin
            early = (i % 4) < 2;
            @(negedge clk50);
            expect_true(fine === 7'd64 && dut.filter.accumulator === held_integral, "integral moved on pairs of signs");
        end
        for (int i = 0; i < 200; i++) begin
            early = (i % 4) != 0;
            @(negedge clk50);
            expect_true(fine === 7'd64, "code moved on three signs in four");
        end
        end_case();

        // Lock detector
        begin_case("LOCK rises on alternating signs");
        apply_reset(7'd64);
        wait_for_tracking();
        expect_true(lock === 1'b0, "LOCK high before tracking");
        count = 0;
        while (lock !== 1'b1 && count < 100) begin
            early = ~early;
            @(negedge clk50);
            count++;
        end
        expect_true(lock === 1'b1, "LOCK never rose");
        expect_true(count >= dut.LOCK_WINDOW - 2 && count <= dut.LOCK_WINDOW + 4,
                    $sformatf("LOCK rose after %0d samples", count));
        drive_alternating(200);
        expect_true(lock === 1'b1, "LOCK fell on alternating signs");
        end_case();

        begin_case("LOCK falls on 32 equal signs");
        if (early) begin
            early = 1'b0;
            @(negedge clk50);
        end
        early = 1'b1;
        cycles(33);
        expect_true(lock === 1'b1, "LOCK fell before 32 equal signs");
        cycles(1);
        expect_true(lock === 1'b0, "LOCK did not fall on the 32nd equal sign");
        end_case();

        begin_case("LOCK falls at a rail");
        apply_reset(7'd3);
        wait_for_tracking();
        drive_alternating(60);
        expect_true(lock === 1'b1, "LOCK did not rise at code 3");
        if (early) begin
            early = 1'b0;
            @(negedge clk50);
        end
        count = 0;
        while (lock === 1'b1 && count < 40) begin
            @(negedge clk50);
            count++;
        end
        expect_true(lock === 1'b0 && fine === 7'd0, "LOCK did not fall when the code reached 0");
        expect_true(count < 31, "LOCK fell on the run of signs, not on the rail");
        end_case();

        begin_case("LOCK waits a full block after a rail");
        early = 1'b0;
        apply_reset(7'd1);
        wait_for_tracking();
        count = 0;
        while (fine !== 7'd0 && count < 20) begin
            @(negedge clk50);
            count++;
        end
        expect_true(fine === 7'd0, "code did not reach 0");
        early = 1'b1;
        count = 0;
        while (fine !== 7'd1 && count < 20) begin
            @(negedge clk50);
            count++;
        end
        expect_true(fine === 7'd1, "code did not leave 0");
        count = 0;
        while (lock !== 1'b1 && count < 100) begin
            early = ~early;
            @(negedge clk50);
            count++;
        end
        expect_true(lock === 1'b1, "LOCK never rose at code 1");
        expect_true(count >= dut.LOCK_WINDOW - 2, $sformatf("LOCK rose %0d samples after the rail", count));
        end_case();

        begin_case("LOCK stays low on a rail");
        apply_reset(7'd127);
        wait_for_tracking();
        drive_alternating(200);
        expect_true(lock === 1'b0 && fine === 7'd127, "LOCK rose with the code on a rail");
        end_case();

        // Proportional step
        begin_case("proportional step adds to the integral");
        step_early = 1'b1;
        cycles(2);
        step_reset_n = 1'b1;
        step_enable = 1'b1;
        count = 0;
        while (step_fine === 7'd64 && count < 20) begin
            @(negedge clk50);
            count++;
        end
        expect_true(step_fine === 7'd66, "first move is not the integral plus 2 LSB");
        cycles(8);
        expect_true(step_fine === 7'd68, "integral does not run under the proportional step");
        for (int i = 0; i < 12; i++) begin
            step_early = ~step_early;
            @(negedge clk50);
        end
        expect_true(step_fine === 7'd66, "code does not return to the integral inside the dead zone");
        end_case();

        // Closed loop
        settle_case("settles from 8 LSB slow", 7'd64, 56.5);
        settle_case("settles from 8 LSB fast", 7'd64, 72.5);

        // Unknown outputs
        begin_case("no unknown output after reset");
        expect_true(unknown_outputs == 0, $sformatf("%0d samples with X or Z", unknown_outputs));
        end_case();

        if (failed > 0) $fatal(1, "testbench failed");
        $finish(0);
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
