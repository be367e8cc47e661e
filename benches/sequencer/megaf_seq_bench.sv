`timescale 1ns / 1ps

module megaf_seq_bench;

    localparam int CYCLE_LIMIT    = 400000;
    localparam int REPORT_LIMIT   = 40;
    localparam int RANDOM_ACTIONS = 1500;

    localparam int BIAS   = 4;
    localparam int PRESET = 3;
    localparam int HOLD   = 2;
    localparam int CLAMP  = 1;
    localparam int READY  = 0;

    localparam int ACT_EDGE   = 4;
    localparam int WAKE_READY = 7;
    localparam int COLD_READY = 128;

    typedef enum {LINE_EN, LINE_RST_N, LINE_REF_OK, LINE_REF_RUN} line_t;

    logic clk        = 1'b0;
    logic en         = 1'b1;
    logic rst_n      = 1'b1;
    logic ref_ok     = 1'b1;
    logic ref_run    = 1'b1;
    logic idle_rst_n = 1'b1;

    logic [4:0] design_out;
    logic [4:0] model_out;
    logic [4:0] idle_out;

    // design, model and an idle copy
    // The idle copy sleeps with EN low through the whole run. Its reset is
    // pulsed while REF runs, and the main copy's with REF stopped and EN
    // high, so that both power-up orders are covered.
    megaf_seq sequencer (
        .clk(clk), .en(en), .rst_n(rst_n), .ref_ok(ref_ok), .ref_run(ref_run),
        .bias_en(design_out[BIAS]), .preset(design_out[PRESET]), .hold(design_out[HOLD]),
        .clamp(design_out[CLAMP]), .ready(design_out[READY])
    );

    megaf_seq_model reference (
        .clk(clk), .en(en), .rst_n(rst_n), .ref_ok(ref_ok), .ref_run(ref_run),
        .bias_en(model_out[BIAS]), .preset(model_out[PRESET]), .hold(model_out[HOLD]),
        .clamp(model_out[CLAMP]), .ready(model_out[READY])
    );

    megaf_seq idle (
        .clk(clk), .en(1'b0), .rst_n(idle_rst_n), .ref_ok(ref_ok), .ref_run(ref_run),
        .bias_en(idle_out[BIAS]), .preset(idle_out[PRESET]), .hold(idle_out[HOLD]),
        .clamp(idle_out[CLAMP]), .ready(idle_out[READY])
    );

    int    failures          = 0;
    int    mismatches        = 0;
    int    unknowns          = 0;
    int    comparisons       = 0;
    int    checks            = 0;
    bit    comparing         = 1'b0;
    bit    design_reset_seen = 1'b0;
    bit    idle_reset_seen   = 1'b0;
    string case_name         = "power-up";

    function automatic string output_name(input int index);
        case (index)
            BIAS:    return "bias_en";
            PRESET:  return "preset";
            HOLD:    return "hold";
            CLAMP:   return "clamp";
            default: return "ready";
        endcase
    endfunction

    function automatic string line_name(input line_t line);
        case (line)
            LINE_EN:     return "EN";
            LINE_RST_N:  return "RST_N";
            LINE_REF_OK: return "ref_ok";
            default:     return "ref_run";
        endcase
    endfunction

    // failure reports
    // Mismatches and unknown outputs are shown up to a limit each, and every
    // failed directed check is shown.
    task automatic report(input string message, input int shown_count = 0);
        failures++;
        if (shown_count <= REPORT_LIMIT) begin
            $display("%t  %s: %s", $realtime, case_name, message);
        end
    endtask

    // comparison with the model
    // Every output is compared 1 ns after every REF edge and every change of
    // an input or an output. No two changes of the stimulus lie within
    // 100 ns, so the wait hides none.
    always @(clk or en or rst_n or ref_ok or ref_run or idle_rst_n or design_out or model_out or idle_out) begin
        #1;
        if (comparing) begin
            comparisons++;
            for (int index = BIAS; index >= READY; index--) begin
                if (design_out[index] !== model_out[index]) begin
                    mismatches++;
                    report($sformatf("%s is %b, model %b", output_name(index),
                                     design_out[index], model_out[index]), mismatches);
                end
            end
        end

        // unknown outputs
        // The reduction of the outputs is compared with x, which z also
        // gives, since $isunknown of Icarus 13.0 flags known bits here.
        if (design_reset_seen && (^design_out === 1'bx)) begin
            unknowns++;
            report($sformatf("unknown output %b", design_out), unknowns);
        end
        if (idle_reset_seen && (^idle_out === 1'bx)) begin
            unknowns++;
            report($sformatf("unknown output %b of the idle copy", idle_out), unknowns);
        end
    end

    // time-out
    initial begin
        #(longint'(CYCLE_LIMIT) * 1000);
        $display("time-out after %0d REF cycles", CYCLE_LIMIT);
        $fatal(1, "time-out");
    end

    // edges since the last mark
    // Each output's first rise, last rise and first fall after the mark are
    // kept as the number of the REF edge after which they were seen, or -1.
    int         edges;
    int         first_rise [5];
    int         last_rise  [5];
    int         first_fall [5];
    logic [4:0] last_seen;

    task automatic mark();
        edges     = 0;
        last_seen = design_out;
        for (int index = READY; index <= BIAS; index++) begin
            first_rise[index] = -1;
            last_rise[index]  = -1;
            first_fall[index] = -1;
        end
    endtask

    always @(posedge clk) begin
        edges++;
        #10;
        for (int index = READY; index <= BIAS; index++) begin
            if (design_out[index] === 1'b1 && last_seen[index] !== 1'b1) begin
                if (first_rise[index] < 0) first_rise[index] = edges;
                last_rise[index] = edges;
            end
            if (design_out[index] === 1'b0 && last_seen[index] !== 1'b0 && first_fall[index] < 0) begin
                first_fall[index] = edges;
            end
        end
        last_seen = design_out;
    end

    task automatic expect_value(input string what, input int seen, input int wanted);
        checks++;
        if (seen != wanted) begin
            report($sformatf("%s is %0d, expected %0d", what, seen, wanted));
        end
    endtask

    // stimulus
    task automatic drive(input line_t line, input logic value);
        case (line)
            LINE_EN:      en = value;
            LINE_RST_N:   rst_n = value;
            LINE_REF_OK:  ref_ok = value;
            LINE_REF_RUN: ref_run = value;
        endcase
    endtask

    // REF cycles
    // Every task starts and ends at the time of a REF rising edge.
    task automatic cycles(input int count);
        repeat (count) begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    endtask

    // one cycle with a change
    // The line changes a quarter cycle after the rising edge, or three
    // quarters after it when late is set.
    task automatic cycle_with(input line_t line, input logic value, input bit late = 1'b0);
        clk = 1'b1;
        if (late) begin
            #500;
            clk = 1'b0;
            #250;
            drive(line, value);
            #250;
        end else begin
            #250;
            drive(line, value);
            #250;
            clk = 1'b0;
            #500;
        end
    endtask

    // one cycle with a pulse that no REF edge samples
    task automatic cycle_with_pulse(input line_t line, input logic level);
        logic rest;
        case (line)
            LINE_EN:      rest = en;
            LINE_RST_N:   rest = rst_n;
            LINE_REF_OK:  rest = ref_ok;
            LINE_REF_RUN: rest = ref_run;
        endcase
        clk = 1'b1;
        #150;
        drive(line, level);
        #200;
        drive(line, rest);
        #150;
        clk = 1'b0;
        #500;
    endtask

    // a line at level for a count of edges
    // A count of 0 gives a pulse between two edges.
    task automatic hold_line(input line_t line, input logic level, input int count, input bit late = 1'b0);
        if (count == 0) begin
            cycle_with_pulse(line, level);
        end else begin
            cycle_with(line, level, late);
            cycles(count - 1);
            cycle_with(line, !level, late);
        end
    endtask

    // stopped REF
    // REF stops at level for count missing cycles, and the flags move as
    // refdet moves them. The short-gap flag ref_run falls 0.6 us after the
    // last edge, ref_ok 3 us after it if the gap is longer, and both rise
    // 0.1 us after the first returning edge. With reset set, RST_N is pulsed
    // in the gap.
    task automatic stop_ref(input logic level, input int count, input bit reset = 1'b0);
        int gap;
        int waited;

        gap = 500 + 1000 * count;
        if (level) begin
            clk = 1'b1;
            #600;
        end else begin
            #100;
        end
        ref_run = 1'b0;
        waited = 600;

        if (reset) begin
            #200;
            rst_n = 1'b0;
            #300;
            rst_n = 1'b1;
            waited += 500;
        end

        if (gap > 3000) begin
            #(3000 - waited);
            ref_ok = 1'b0;
            waited = 3000;
        end
        #(gap - waited);

        clk = !level;
        #100;
        ref_run = 1'b1;
        ref_ok  = 1'b1;
        #400;
        if (!level) begin
            clk = 1'b0;
            #500;
        end
    endtask

    // sleeps by their count
    // EN low across n + 1 REF edges keeps the registered bias off for n
    // cycles, the count that the hold limit is set against. The wake is
    // marked.
    task automatic sleep_cycles(input int count);
        cycle_with(LINE_EN, 1'b0);
        cycles(count);
        cycle_with(LINE_EN, 1'b1);
        mark();
    endtask

    // known starting points
    task automatic start_untuned();
        if (en !== 1'b0) cycle_with(LINE_EN, 1'b0);
        hold_line(LINE_RST_N, 1'b0, 2);
        cycles(8);
    endtask

    task automatic start_running();
        start_untuned();
        cycle_with(LINE_EN, 1'b1);
        cycles(COLD_READY + 10);
    endtask

    task automatic start_tuned();
        start_running();
        cycle_with(LINE_EN, 1'b0);
        cycles(20);
    endtask

    // EN high across after_edges edges, low across low_edges, then high
    // The return of EN is marked.
    task automatic toggle_en(input int after_edges, input int low_edges, input bit late);
        cycle_with(LINE_EN, 1'b1, late);
        cycles(after_edges - 1);
        cycle_with(LINE_EN, 1'b0, late);
        cycles(low_edges - 1);
        cycle_with(LINE_EN, 1'b1, late);
        mark();
    endtask

    // places in the sequences
    // A place is asleep at point 0, at the REF edge after EN numbered by a
    // positive point, or in a sleep by the edges since EN fell for a
    // negative one.
    int place_points [$] = '{0, 0, 2, 5, 10, 60, 125, 126, 200, 2, 5, 7, 10, 15, 40,
                             -1, -2, -3, -4, -6, -30};
    bit place_wakes  [$] = '{0, 1, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1,
                             1, 1, 1, 1, 1, 1};

    function automatic string place_name(input int place);
        int point;
        point = place_points[place];
        if (point == 0) return place_wakes[place] ? "tuned and asleep" : "untuned and asleep";
        if (point < 0) return $sformatf("%0d edges into a sleep", -point);
        return $sformatf("%s path edge %0d", place_wakes[place] ? "wake" : "cold", point);
    endfunction

    task automatic reach(input int place);
        int point;
        point = place_points[place];
        if (place_wakes[place]) start_tuned();
        else start_untuned();
        if (point < 0) begin
            cycle_with(LINE_EN, 1'b1);
            cycles(COLD_READY + 10);
            cycle_with(LINE_EN, 1'b0);
            cycles(-point - 1);
        end else if (point > 0) begin
            cycle_with(LINE_EN, 1'b1);
            cycles(point - 1);
        end
    endtask

    task automatic settle();
        if (en !== 1'b1) cycle_with(LINE_EN, 1'b1);
        cycles(COLD_READY + 20);
        cycle_with(LINE_EN, 1'b0);
        cycles(10);
    endtask

    // pseudo-random numbers
    // A fixed xorshift keeps the random case the same on every simulator.
    int unsigned seed = 32'h1d2c3b4a;

    function automatic int unsigned next_random(input int unsigned span);
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed % span;
    endfunction

    int cold_points [$] = '{1, 2, 3, 4, 5, 7, 8, 9, 15, 16, 17, 70, 123, 124, 125, 126, 127, 128, 129, 160};
    int wake_points [$] = '{1, 2, 3, 4, 5, 6, 7, 8, 13, 14, 15, 16, 40};
    int low_spans   [$] = '{1, 2, 3, 4, 5, 6, 12, 40};
    int line_counts [$] = '{0, 1, 4};
    int gap_counts  [$] = '{1, 2, 3, 6};
    int since_return;
    int ready_low_seen;
    int action;

    initial begin
        $timeformat(-6, 3, " us", 12);

        // power-up reset
        // RST_N falls with REF stopped and EN high, and every output must be
        // known and at rest at once.
        #400;
        rst_n = 1'b0;
        #1;
        design_reset_seen = 1'b1;
        comparing = 1'b1;
        expect_value("reset bias_en", design_out[BIAS], 0);
        expect_value("reset preset", design_out[PRESET], 0);
        expect_value("reset hold", design_out[HOLD], 0);
        expect_value("reset clamp", design_out[CLAMP], 1);
        expect_value("reset ready", design_out[READY], 0);
        #599;
        rst_n = 1'b1;
        #1;
        expect_value("bias_en with EN after reset", design_out[BIAS], 1);
        #999;

        // idle copy's reset with REF running
        cycles(2);
        clk = 1'b1;
        #250;
        idle_rst_n = 1'b0;
        #10;
        idle_reset_seen = 1'b1;
        expect_value("idle reset bias_en", idle_out[BIAS], 0);
        expect_value("idle reset clamp", idle_out[CLAMP], 1);
        #240;
        clk = 1'b0;
        #500;
        cycles(2);
        clk = 1'b1;
        #250;
        idle_rst_n = 1'b1;
        #250;
        clk = 1'b0;
        #500;

        // cold start
        // READY rises on the 128th REF edge after EN, with the preset from the
        // 8th to the 16th, the hold closed on the 16th and the clamp released
        // on the 124th.
        case_name = "cold start";
        start_untuned();
        cycle_with(LINE_EN, 1'b1);
        mark();
        cycles(COLD_READY + 12);
        expect_value("cold preset rise edge", first_rise[PRESET], 8);
        expect_value("cold preset fall edge", first_fall[PRESET], 16);
        expect_value("cold hold close edge", first_rise[HOLD], 16);
        expect_value("cold clamp release edge", first_fall[CLAMP], 124);
        expect_value("cold ready edge", first_rise[READY], COLD_READY);

        // sleep
        // The hold opens with READY low on the 4th edge after EN falls, and
        // bias_en falls one cycle later.
        case_name = "sleep";
        cycle_with(LINE_EN, 1'b0);
        mark();
        cycles(20);
        expect_value("sleep hold open edge", first_fall[HOLD], ACT_EDGE);
        expect_value("sleep ready low edge", first_fall[READY], ACT_EDGE);
        expect_value("sleep clamp edge", first_rise[CLAMP], ACT_EDGE);
        expect_value("sleep bias_en low edge", first_fall[BIAS], ACT_EDGE + 1);

        // wake
        // READY rises on the 7th edge with the clamp released on the 4th, and
        // the hold closes on the edge after 10 clean cycles of the bias.
        case_name = "wake";
        cycle_with(LINE_EN, 1'b1);
        mark();
        cycles(30);
        expect_value("wake clamp release edge", first_fall[CLAMP], ACT_EDGE);
        expect_value("wake ready edge", first_rise[READY], WAKE_READY);
        expect_value("wake preset edge", first_rise[PRESET], -1);
        expect_value("wake hold close edge", first_rise[HOLD], ACT_EDGE + 11);

        // short gaps
        // The hold opens with the flag and closes on the edge after 10 clean
        // cycles, while READY stays high.
        for (int level = 0; level <= 1; level++) begin
            case_name = $sformatf("short gap with REF held %0d", level);
            cycles(30);
            stop_ref(level, 1);
            expect_value("hold after the gap", design_out[HOLD], 0);
            ready_low_seen = 0;
            since_return = 0;
            while (design_out[HOLD] !== 1'b1 && since_return < 20) begin
                cycles(1);
                since_return++;
                if (design_out[READY] !== 1'b1) ready_low_seen = 1;
            end
            expect_value("hold close edge after the gap", since_return, 11);
            expect_value("ready low in the gap", ready_low_seen, 0);
        end

        case_name = "short-gap flag between edges";
        cycles(20);
        clk = 1'b1;
        #250;
        ref_run = 1'b0;
        #1;
        expect_value("hold with the flag low", design_out[HOLD], 0);
        #249;
        clk = 1'b0;
        #500;
        cycle_with(LINE_REF_RUN, 1'b1);
        cycles(20);

        // repeated sleeps
        // Two sleeps of 100 us with a wake of 45 us between them take the wake
        // path. A wake of 20 us corrects too little, and the next takes the
        // cold path.
        case_name = "repeated sleeps, 45 us wake";
        start_running();
        sleep_cycles(100);
        cycles(44);
        sleep_cycles(100);
        cycles(COLD_READY + 10);
        expect_value("second wake ready edge", first_rise[READY], WAKE_READY);
        expect_value("second wake preset edge", first_rise[PRESET], -1);

        case_name = "repeated sleeps, 20 us wake";
        start_running();
        sleep_cycles(100);
        cycles(19);
        sleep_cycles(40);
        cycles(COLD_READY + 10);
        expect_value("second wake ready edge", first_rise[READY], COLD_READY);

        // credit boundary
        // EN high across 23 edges gives exactly 10 cycles with the hold
        // closed, which halves the count of 100, and one edge fewer does not.
        for (int high_edges = 22; high_edges <= 23; high_edges++) begin
            case_name = $sformatf("repeated sleeps, wake of %0d edges", high_edges);
            start_running();
            sleep_cycles(100);
            cycles(high_edges - 1);
            sleep_cycles(60);
            cycles(COLD_READY + 10);
            expect_value("second wake ready edge", first_rise[READY],
                         high_edges > 22 ? WAKE_READY : COLD_READY);
        end

        case_name = "repeated sleeps, short gap in the wake";
        start_running();
        sleep_cycles(100);
        cycles(17);
        stop_ref(1'b0, 1);
        cycles(14);
        sleep_cycles(60);
        cycles(COLD_READY + 10);

        // hold limit
        for (int count = 127; count <= 129; count++) begin
            case_name = $sformatf("sleep of %0d cycles", count);
            start_running();
            sleep_cycles(count);
            cycles(COLD_READY + 10);
            expect_value("wake ready edge", first_rise[READY], count > 128 ? COLD_READY : WAKE_READY);
        end

        // reset and lost REF before a wake
        case_name = "reset while asleep";
        start_tuned();
        hold_line(LINE_RST_N, 1'b0, 1);
        cycles(5);
        cycle_with(LINE_EN, 1'b1);
        mark();
        cycles(COLD_READY + 10);
        expect_value("ready edge after a reset", first_rise[READY], COLD_READY);
        expect_value("preset edge after a reset", first_rise[PRESET], 8);

        case_name = "lost REF while asleep";
        start_tuned();
        stop_ref(1'b0, 10);
        cycles(5);
        cycle_with(LINE_EN, 1'b1);
        mark();
        cycles(COLD_READY + 10);
        expect_value("ready edge after a lost REF", first_rise[READY], COLD_READY);

        case_name = "lost REF with EN falling";
        cycles(5);
        #600;
        ref_run = 1'b0;
        #100;
        en = 1'b0;
        #2300;
        ref_ok = 1'b0;
        #1;
        expect_value("bias_en with REF lost", design_out[BIAS], 0);
        expect_value("ready with REF lost", design_out[READY], 0);
        #4999;
        clk = 1'b1;
        #100;
        ref_ok  = 1'b1;
        ref_run = 1'b1;
        #400;
        clk = 1'b0;
        #500;
        cycles(10);
        cycle_with(LINE_EN, 1'b1);
        mark();
        cycles(COLD_READY + 10);
        expect_value("ready edge after REF returns", first_rise[READY], COLD_READY);

        // sleep on the cycle after a wake
        for (int high_edges = 1; high_edges <= 3; high_edges++) begin
            case_name = $sformatf("EN high for %0d edges after a sleep", high_edges);
            start_tuned();
            toggle_en(high_edges, 30, 1'b0);
            cycles(COLD_READY + 10);
            expect_value("wake ready edge", first_rise[READY], WAKE_READY);
        end

        // EN falling and rising along the cold path
        // An EN that falls before READY leads to another cold start. The
        // sleep acts on the 4th edge after EN falls, so READY rises first
        // only if EN falls within 4 edges of it.
        foreach (cold_points[point]) begin
            foreach (low_spans[span]) begin
                case_name = $sformatf("cold path, EN low after edge %0d for %0d edges",
                                      cold_points[point], low_spans[span]);
                start_untuned();
                toggle_en(cold_points[point], low_spans[span], span % 2);
                cycles(COLD_READY + 10);
                expect_value("next ready edge", last_rise[READY],
                             cold_points[point] + ACT_EDGE > COLD_READY ? WAKE_READY : COLD_READY);
                cycle_with(LINE_EN, 1'b0);
                cycles(10);
            end
        end

        // EN falling and rising along the wake path
        foreach (wake_points[point]) begin
            foreach (low_spans[span]) begin
                case_name = $sformatf("wake path, EN low after edge %0d for %0d edges",
                                      wake_points[point], low_spans[span]);
                start_tuned();
                toggle_en(wake_points[point], low_spans[span], span % 2);
                cycles(COLD_READY + 10);
                expect_value("next ready edge", last_rise[READY], WAKE_READY);
                cycle_with(LINE_EN, 1'b0);
                cycles(10);
            end
        end

        // RST_N, ref_ok and ref_run low with REF running
        foreach (place_points[place]) begin
            for (int line = LINE_RST_N; line <= LINE_REF_RUN; line++) begin
                foreach (line_counts[count]) begin
                    case_name = $sformatf("%s low for %0d edges, %s", line_name(line_t'(line)),
                                          line_counts[count], place_name(place));
                    reach(place);
                    hold_line(line_t'(line), 1'b0, line_counts[count], place % 2);
                    settle();
                end
            end
        end

        // REF stopped
        // One or two missing cycles raise only the short-gap flag, three or
        // more also lower ref_ok.
        foreach (place_points[place]) begin
            for (int level = 0; level <= 1; level++) begin
                foreach (gap_counts[gap]) begin
                    case_name = $sformatf("REF held %0d for %0d cycles, %s", level,
                                          gap_counts[gap], place_name(place));
                    reach(place);
                    stop_ref(level, gap_counts[gap]);
                    settle();
                end
                case_name = $sformatf("RST_N low with REF held %0d, %s", level, place_name(place));
                reach(place);
                stop_ref(level, 1, 1'b1);
                settle();
            end
        end

        // random sequence
        case_name = "random sequence";
        start_untuned();
        repeat (RANDOM_ACTIONS) begin
            action = next_random(100);
            if (action < 40) begin
                cycles(1 + next_random(60));
            end else if (action < 60) begin
                cycle_with(LINE_EN, !en, next_random(2));
            end else if (action < 64) begin
                cycle_with_pulse(LINE_EN, !en);
            end else if (action < 72) begin
                stop_ref(next_random(2), 1 + next_random(2));
            end else if (action < 76) begin
                stop_ref(next_random(2), 3 + next_random(4), next_random(4) == 0);
            end else if (action < 80) begin
                hold_line(LINE_REF_OK, 1'b0, next_random(6), next_random(2));
            end else if (action < 86) begin
                hold_line(LINE_REF_RUN, 1'b0, next_random(4), next_random(2));
            end else if (action < 90) begin
                hold_line(LINE_RST_N, 1'b0, next_random(4), next_random(2));
            end else begin
                cycles(100 + next_random(100));
            end
        end

        $display("%0d comparisons with the model, %0d mismatches and %0d directed checks",
                 comparisons, mismatches, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
