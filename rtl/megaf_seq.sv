`timescale 1ns / 1ps

module megaf_seq (
    input  logic clk,
    input  logic en,
    input  logic rst_n,
    input  logic ref_ok,
    input  logic ref_run,
    output logic bias_en,
    output logic preset,
    output logic hold,
    output logic clamp,
    output logic ready
);

    localparam int BIAS_CYCLES   = 4;
    localparam int PRESET_CYCLES = 8;
    localparam int LOCK_CYCLES   = 108;
    localparam int SETTLE_CYCLES = 4;
    localparam int WAKE_CYCLES   = 3;
    localparam int CLEAN_CYCLES  = 10;
    localparam int HOLD_LIMIT    = 128;
    localparam int HALVE_CYCLES  = 10;

    localparam int HOLD_STEP    = BIAS_CYCLES + PRESET_CYCLES;
    localparam int RELEASE_STEP = HOLD_STEP + LOCK_CYCLES;
    localparam int COLD_LAST    = RELEASE_STEP + SETTLE_CYCLES - 1;
    localparam int WAKE_LAST    = WAKE_CYCLES - 1;

    typedef enum logic [1:0] {
        ASLEEP = 2'd0,
        COLD   = 2'd1,
        WAKE   = 2'd2,
        RUN    = 2'd3
    } state_t;

    // reset synchroniser
    // A low ref_ok clears the sequencer at once, with or without REF edges.
    logic reset_async_n;
    logic reset_stage_n;
    logic reset_n;

    assign reset_async_n = rst_n & ref_ok;

    always_ff @(posedge clk or negedge reset_async_n) begin
        if (!reset_async_n) begin
            reset_stage_n <= 1'b0;
            reset_n       <= 1'b0;
        end else begin
            reset_stage_n <= 1'b1;
            reset_n       <= reset_stage_n;
        end
    end

    // enable synchroniser
    logic en_stage;
    logic en_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en_stage <= 1'b0;
            en_sync  <= 1'b0;
        end else begin
            en_stage <= en;
            en_sync  <= en_stage;
        end
    end

    // state and step count
    state_t     state;
    logic [6:0] step;
    logic       tuned;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= ASLEEP;
            step  <= '0;
        end else if (!en_sync) begin
            state <= ASLEEP;
            step  <= '0;
        end else begin
            case (state)
                ASLEEP: begin
                    if (tuned) begin
                        state <= WAKE;
                    end else begin
                        state <= COLD;
                    end
                    step <= '0;
                end
                COLD: begin
                    if (step == 7'(COLD_LAST)) begin
                        state <= RUN;
                        step  <= '0;
                    end else begin
                        step <= step + 7'd1;
                    end
                end
                WAKE: begin
                    if (step == 7'(WAKE_LAST)) begin
                        state <= RUN;
                        step  <= '0;
                    end else begin
                        step <= step + 7'd1;
                    end
                end
                default: begin
                    state <= RUN;
                    step  <= '0;
                end
            endcase
        end
    end

    // clean detector count
    // A low ref_run marks a short REF gap. It clears the count and opens the
    // hold at once, since no REF edge comes to clock either. ref_run rises
    // again shortly after the first returning REF edge, well clear of the
    // next rising edge, so its release needs no synchroniser. The count also
    // restarts while the bias is off, so that the hold closes only after
    // CLEAN_CYCLES full cycles of REF and bias, both on wake and after a gap.
    logic       gap_reset_n;
    logic       bias_on;
    logic [3:0] clean_count;
    logic       clean;

    assign gap_reset_n = reset_n & ref_run;
    assign clean       = clean_count == 4'(CLEAN_CYCLES);

    always_ff @(posedge clk or negedge gap_reset_n) begin
        if (!gap_reset_n) begin
            clean_count <= '0;
        end else if (!bias_on) begin
            clean_count <= '0;
        end else if (!clean) begin
            clean_count <= clean_count + 4'd1;
        end
    end

    // tuned flag and sleep count
    // The count holds the REF cycles spent asleep and saturates one above the
    // hold limit. Run halves it every HALVE_CYCLES cycles with the hold
    // closed, the time in which the slowest loop time constant of 14 us
    // removes about half of the droop. Cycles with the hold open after a
    // wake or a short gap correct nothing and are not counted.
    logic       cold_done;
    logic [7:0] sleep_count;
    logic [3:0] halve_count;

    assign cold_done = en_sync && state == COLD && step == 7'(COLD_LAST);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tuned       <= 1'b0;
            sleep_count <= '0;
            halve_count <= '0;
        end else if (cold_done) begin
            tuned       <= 1'b1;
            sleep_count <= '0;
            halve_count <= '0;
        end else if (state == ASLEEP && !en_sync) begin
            halve_count <= '0;
            if (sleep_count <= 8'(HOLD_LIMIT)) begin
                sleep_count <= sleep_count + 8'd1;
            end
            if (sleep_count == 8'(HOLD_LIMIT)) begin
                tuned <= 1'b0;
            end
        end else if (state == RUN && en_sync) begin
            if (hold) begin
                if (halve_count == 4'(HALVE_CYCLES - 1)) begin
                    halve_count <= '0;
                    sleep_count <= sleep_count >> 1;
                end else begin
                    halve_count <= halve_count + 4'd1;
                end
            end
        end else begin
            halve_count <= '0;
        end
    end

    // registered outputs
    // Each output follows the state one cycle later. With the two enable
    // flops, a cold start turns the registered bias on at the 4th REF edge
    // after EN, closes the hold on the 16th, releases the clamp on the 124th
    // and raises ready on the 128th. A wake turns the registered bias on and
    // releases the clamp on the 4th, raises ready on the 7th and closes the
    // hold on the 15th, once the clean count is full.
    logic awake;
    logic awake_last;
    logic cold_preset;
    logic cold_hold;
    logic cold_release;
    logic hold_step;

    assign awake        = state != ASLEEP;
    assign cold_preset  = step >= 7'(BIAS_CYCLES) && step < 7'(HOLD_STEP);
    assign cold_hold    = step >= 7'(HOLD_STEP);
    assign cold_release = step >= 7'(RELEASE_STEP);
    assign hold_step    = state == RUN || (state == COLD && cold_hold);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            awake_last <= 1'b0;
            bias_on    <= 1'b0;
            preset     <= 1'b0;
            clamp      <= 1'b1;
            ready      <= 1'b0;
        end else begin
            awake_last <= awake;

            // the bias falls one cycle after the hold switch opens
            bias_on <= awake || awake_last;
            preset  <= state == COLD && cold_preset;
            clamp   <= !(state == RUN || state == WAKE || (state == COLD && cold_release));
            ready   <= state == RUN;
        end
    end

    // bias enable
    // EN starts the bias at once, without waiting for the synchroniser, so
    // that the bias lines settle before the clamp is released on a wake. The
    // registered copy keeps it on through the sleep's last cycle, and a low
    // ref_ok or RST_N clears both.
    assign bias_en = bias_on || (en && reset_async_n);

    // hold output
    // The short-gap flag clears it at once, so that it is already low when
    // the flag returns and reopens the gate outside.
    always_ff @(posedge clk or negedge gap_reset_n) begin
        if (!gap_reset_n) begin
            hold <= 1'b0;
        end else begin
            hold <= hold_step && clean;
        end
    end

endmodule
