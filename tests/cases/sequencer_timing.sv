`timescale 1ns / 1ps

module sequencer_timing;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic rst_n = 1'b1;
    logic ref_ok = 1'b1;
    logic ref_run = 1'b1;
    logic bias_en;
    logic preset;
    logic hold;
    logic clamp;
    logic ready;

    megaf_seq sequencer (.*);

    int failures = 0;
    bit checking = 1'b0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %t: %s", $realtime, message);
    endtask

    task automatic expect_equal(input string name, input int seen, input int wanted);
        if (seen != wanted) begin
            fail($sformatf("%s is %0d, expected %0d", name, seen, wanted));
        end
        $display("%s = %0d", name, seen);
    endtask

    // unknown outputs
    // Checked on every change and after every REF edge once the first reset
    // has acted. Icarus 13.0's $isunknown returns true for known bits here,
    // so the reduction of all outputs is compared with x.
    always @(bias_en or preset or hold or clamp or ready) begin
        if (checking && (^{bias_en, preset, hold, clamp, ready} === 1'bx)) begin
            fail($sformatf("unknown output %b", {bias_en, preset, hold, clamp, ready}));
        end
    end

    // REF edges and output events
    // Each event records the REF rising edge after which it was first seen,
    // counted from the last mark.
    int edges = 0;
    int bias_edge, preset_rise_edge, preset_fall_edge, hold_edge, clamp_edge, ready_edge;

    task automatic mark();
        edges = 0;
        bias_edge = -1;
        preset_rise_edge = -1;
        preset_fall_edge = -1;
        hold_edge = -1;
        clamp_edge = -1;
        ready_edge = -1;
    endtask

    always @(posedge clk) begin
        edges++;
        #10;
        if (checking && (^{bias_en, preset, hold, clamp, ready} === 1'bx)) begin
            fail($sformatf("unknown output %b after an edge", {bias_en, preset, hold, clamp, ready}));
        end
        if (bias_en && bias_edge < 0) bias_edge = edges;
        if (preset && preset_rise_edge < 0) preset_rise_edge = edges;
        if (!preset && preset_rise_edge >= 0 && preset_fall_edge < 0) preset_fall_edge = edges;
        if (hold && hold_edge < 0) hold_edge = edges;
        if (!clamp && clamp_edge < 0) clamp_edge = edges;
        if (ready && ready_edge < 0) ready_edge = edges;
    end

    // REF cycles
    task automatic cycles(input int count);
        repeat (count) begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    endtask

    // gaps of one missing pulse
    // The flag falls 0.6 us after the last edge and rises 0.1 us after the
    // first returning edge, as refdet does.
    task automatic missing_high_pulse();
        #100;
        ref_run = 1'b0;
        #1400;
        clk = 1'b1;
        #100;
        ref_run = 1'b1;
        #400;
        clk = 1'b0;
        #500;
    endtask

    task automatic missing_low_pulse();
        clk = 1'b1;
        #600;
        ref_run = 1'b0;
        #900;
        clk = 1'b0;
        #100;
        ref_run = 1'b1;
        #400;
    endtask

    task automatic sleep(input int count);
        #250 en = 1'b0;
        #250;
        cycles(count);
    endtask

    task automatic wake();
        #250 en = 1'b1;
        #250;
        mark();
    endtask

    int ready_low_seen;
    int hold_low_seen;
    int since_return;

    initial begin
        $timeformat(-6, 3, " us", 12);

        // reset
        cycles(3);
        #250 rst_n = 1'b0;
        #10;
        checking = 1'b1;
        #240;
        cycles(2);
        #250 rst_n = 1'b1;
        #250;
        cycles(4);
        expect_equal("reset_bias_en", bias_en, 0);
        expect_equal("reset_hold", hold, 0);
        expect_equal("reset_clamp", clamp, 1);
        expect_equal("reset_ready", ready, 0);

        // cold start
        // EN starts the bias before the first REF edge.
        wake();
        expect_equal("cold_bias_en_with_en", bias_en, 1);
        cycles(140);
        expect_equal("cold_bias_en_edge", bias_edge, 1);
        expect_equal("cold_preset_start_edge", preset_rise_edge, 8);
        expect_equal("cold_preset_end_edge", preset_fall_edge, 16);
        expect_equal("cold_hold_edge", hold_edge, 16);
        expect_equal("cold_clamp_release_edge", clamp_edge, 124);
        expect_equal("cold_ready_edge", ready_edge, 128);

        // sleep of 100 us and wake
        sleep(100);
        expect_equal("sleep_bias_en", bias_en, 0);
        expect_equal("sleep_clamp", clamp, 1);
        wake();
        expect_equal("wake_bias_en_with_en", bias_en, 1);
        cycles(20);
        expect_equal("wake_bias_en_edge", bias_edge, 1);
        expect_equal("wake_preset_start_edge", preset_rise_edge, -1);
        expect_equal("wake_clamp_release_edge", clamp_edge, 4);
        expect_equal("wake_ready_edge", ready_edge, 7);
        expect_equal("wake_hold_edge", hold_edge, 15);

        // short gap with REF held low
        // The hold opens with the flag, READY stays high, and the hold
        // closes on the 11th edge after the return.
        cycles(30);
        missing_high_pulse();
        expect_equal("gap_low_hold_open", hold, 0);
        ready_low_seen = 0;
        hold_low_seen = 0;
        since_return = 0;
        while (!hold && since_return < 20) begin
            cycles(1);
            since_return++;
            if (!ready) ready_low_seen = 1;
        end
        expect_equal("gap_low_hold_edge", since_return, 11);
        expect_equal("gap_low_ready_low", ready_low_seen, 0);

        // short gap with REF held high
        cycles(20);
        missing_low_pulse();
        expect_equal("gap_high_hold_open", hold, 0);
        since_return = 0;
        while (!hold && since_return < 20) begin
            cycles(1);
            since_return++;
            if (!ready) ready_low_seen = 1;
        end
        expect_equal("gap_high_hold_edge", since_return, 11);
        expect_equal("gap_high_ready_low", ready_low_seen, 0);

        // flag asynchronous to REF
        // A flag that falls between edges opens the hold without an edge.
        cycles(20);
        #250 ref_run = 1'b0;
        #1;
        expect_equal("gap_hold_without_edge", hold, 0);
        #249;
        cycles(1);
        ref_run = 1'b1;
        cycles(15);

        // two sleeps of 100 us with a wake of 45 us between them
        sleep(100);
        wake();
        cycles(45);
        expect_equal("repeat_first_ready_edge", ready_edge, 7);
        sleep(100);
        wake();
        cycles(20);
        expect_equal("repeat_second_ready_edge", ready_edge, 7);
        expect_equal("repeat_second_preset_edge", preset_rise_edge, -1);
        cycles(100);

        // sleep of 100 us, wake of 20 us, sleep of 40 us
        // Only six cycles run with the hold closed, too few to halve the
        // count, so the second wake takes the cold path.
        sleep(100);
        wake();
        cycles(20);
        sleep(40);
        wake();
        cycles(140);
        expect_equal("short_wake_ready_edge", ready_edge, 128);

        // sleep beyond the hold limit
        sleep(135);
        wake();
        cycles(140);
        expect_equal("long_sleep_ready_edge", ready_edge, 128);
        expect_equal("long_sleep_preset_edge", preset_rise_edge, 8);

        // sleep just within the hold limit
        sleep(120);
        wake();
        cycles(20);
        expect_equal("limit_sleep_ready_edge", ready_edge, 7);
        cycles(100);

        // lost REF with EN high
        // ref_ok falls 3 us after the last edge and clears everything
        // without an edge. The return takes the cold path.
        #600 ref_run = 1'b0;
        #2400 ref_ok = 1'b0;
        #1;
        expect_equal("lost_bias_en", bias_en, 0);
        expect_equal("lost_hold", hold, 0);
        expect_equal("lost_clamp", clamp, 1);
        expect_equal("lost_ready", ready, 0);
        #9999;
        clk = 1'b1;
        #100;
        ref_ok = 1'b1;
        ref_run = 1'b1;
        mark();
        #400 clk = 1'b0;
        #500;
        cycles(140);
        expect_equal("lost_return_ready_edge", ready_edge, 130);
        expect_equal("lost_return_preset_edge", preset_rise_edge, 10);

        // lost REF with EN falling
        #600 ref_run = 1'b0;
        #100 en = 1'b0;
        #2300 ref_ok = 1'b0;
        #1;
        expect_equal("lost_sleep_bias_en", bias_en, 0);
        expect_equal("lost_sleep_ready", ready, 0);
        #9999;
        ref_ok = 1'b1;
        ref_run = 1'b1;
        cycles(10);
        wake();
        cycles(140);
        expect_equal("lost_sleep_ready_edge", ready_edge, 128);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
