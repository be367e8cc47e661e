`timescale 1ns / 1ps

module megaf_seq_model (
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

    // sequence edges
    // Edges are numbered from the first REF edge that samples EN high. Two
    // edges synchronise EN, one decides and one drives the outputs, so a
    // start acts first on the 4th edge, and a sleep on the 4th edge after
    // EN falls.
    localparam int ACT_EDGE        = 4;
    localparam int PRESET_EDGE     = ACT_EDGE + 4;
    localparam int HOLD_EDGE       = PRESET_EDGE + 8;
    localparam int RELEASE_EDGE    = HOLD_EDGE + 108;
    localparam int COLD_READY_EDGE = RELEASE_EDGE + 4;
    localparam int WAKE_READY_EDGE = ACT_EDGE + 3;
    localparam int LAST_EDGE       = 1000;

    localparam int CLEAN_CYCLES  = 10;
    localparam int HOLD_LIMIT    = 128;
    localparam int CREDIT_CYCLES = 10;

    logic       clear;
    int         released;
    logic [2:0] en_samples;
    int         edge_number;
    logic       cold;
    logic       tuned;
    logic       bias_held;
    int         asleep;
    int         credit;
    int         clean;

    assign clear = !(rst_n && ref_ok);

    // bias enable
    // EN starts the bias at once (Design review, Review of the first circuit,
    // case C3), and the registered part keeps it on one cycle past the sleep.
    assign bias_en = bias_held || (en && !clear);

    task automatic clear_all();
        released    = 0;
        en_samples  = '0;
        edge_number = 0;
        cold        = 1'b1;
        tuned       = 1'b0;
        bias_held   = 1'b0;
        asleep      = 0;
        credit      = 0;
        clean       = 0;
        preset      = 1'b0;
        hold        = 1'b0;
        clamp       = 1'b1;
        ready       = 1'b0;
    endtask

    task automatic advance();
        logic bias_before;
        logic hold_before;
        logic hold_allowed;
        int   clean_before;
        int   edge_before;

        bias_before  = bias_held;
        hold_before  = hold;
        clean_before = clean;
        edge_before  = edge_number;

        // cycles asleep
        // A cycle counts when it starts with the bias off. Once the count
        // passes the hold limit the held Vtune is no longer trusted.
        if (!bias_before) begin
            if (asleep <= HOLD_LIMIT) asleep++;
            if (asleep > HOLD_LIMIT) tuned = 1'b0;
        end

        // credit for the loop's run
        // Every 10 cycles run with the hold closed halve the count (Design
        // review, Second review, case R5). Credit stops as soon as the
        // synchronised EN falls and is lost at the sleep.
        if (hold_before && en_samples[1]) begin
            credit++;
            if (credit == CREDIT_CYCLES) begin
                credit = 0;
                asleep = asleep / 2;
            end
        end

        // edge number and path
        if (en_samples[2]) begin
            if (edge_number == 0) begin
                edge_number = ACT_EDGE;
                cold        = !tuned;
            end else if (edge_number < LAST_EDGE) begin
                edge_number++;
            end
        end else begin
            edge_number = 0;
            credit      = 0;
        end

        // clean detector cycles
        if (bias_before && ref_run) begin
            if (clean < CLEAN_CYCLES) clean++;
        end else begin
            clean = 0;
        end

        // outputs
        if (edge_number == 0) begin
            preset       = 1'b0;
            clamp        = 1'b1;
            ready        = 1'b0;
            hold_allowed = 1'b0;
        end else if (cold) begin
            preset       = edge_number >= PRESET_EDGE && edge_number < HOLD_EDGE;
            clamp        = edge_number < RELEASE_EDGE;
            ready        = edge_number >= COLD_READY_EDGE;
            hold_allowed = edge_number >= HOLD_EDGE;
        end else begin
            preset       = 1'b0;
            clamp        = 1'b0;
            ready        = edge_number >= WAKE_READY_EDGE;
            hold_allowed = ready;
        end
        hold      = ref_run && hold_allowed && clean_before == CLEAN_CYCLES;
        bias_held = edge_number != 0 || edge_before != 0;

        // tuned flag
        if (cold && edge_number == COLD_READY_EDGE) begin
            tuned  = 1'b1;
            asleep = 0;
            credit = 0;
        end

        en_samples = {en_samples[1:0], en};
    endtask

    // clear
    // RST_N or a low ref_ok clears everything at once, and the clear lifts
    // on the second REF edge after both are high.
    always @(posedge clear) begin
        clear_all();
    end

    always @(posedge clk) begin
        if (clear) begin
            clear_all();
        end else if (released < 2) begin
            released++;
        end else begin
            advance();
        end
    end

    // short gap
    always @(negedge ref_run) begin
        clean = 0;
        hold  = 1'b0;
    end

endmodule
