// =============================================================================
// sequencer_upset_tb.sv          Sequencer recovery from every register code
// =============================================================================

`timescale 1ns / 1ps

module sequencer_upset_tb;

    localparam realtime HALF       = 20.0;
    localparam realtime SETTLE     = 5.0;
    localparam realtime LOAD_SETUP = 2.0;
    localparam realtime LOAD_HOLD  = 2.0;
    localparam int      SETTLED    = 3;      // edges after the upset
    localparam int      WATCHED    = 5;
    localparam int      SHOWN      = 20;

    // -------------------------------------------------------------------------
    // Pins and design
    // -------------------------------------------------------------------------
    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic sleep = 1'b1;
    logic hdr_en, ftr_en, clamp, iso, acc_en, ready;

    sequencer dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .sleep  (sleep),
        .hdr_en (hdr_en),
        .ftr_en (ftr_en),
        .clamp  (clamp),
        .iso    (iso),
        .acc_en (acc_en),
        .ready  (ready)
    );

    always #(HALF) clk = ~clk;

    // Written by benches/sequencer_sim.py for the view under test
    `include "sequencer_state.svh"

    // -------------------------------------------------------------------------
    // Comparison
    // -------------------------------------------------------------------------
    int failures = 0;
    int checks   = 0;
    int upsets   = 0;

    task automatic compare(input string name, input logic actual, input logic wanted,
                           input logic [STATE_BITS-1:0] code, input int edge_count);
        if (actual !== wanted) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL code %b of {%s}, SLEEP %b, edge %0d after the upset: %s = %b, not %b",
                         code, STATE_NAMES, sleep, edge_count, name, actual, wanted);
        end
    endtask

    // Within SETTLED edges of any upset the outputs must reach the step that
    // SLEEP asks for and stay there.
    task automatic check(input logic [STATE_BITS-1:0] code, input int edge_count);
        logic awake;
        awake = !sleep;
        compare("READY",  ready,  awake,  code, edge_count);
        compare("ACC_EN", acc_en, awake,  code, edge_count);
        compare("CLAMP",  clamp,  !awake, code, edge_count);
        compare("ISO",    iso,    !awake, code, edge_count);
        compare("HDR_EN", hdr_en, awake,  code, edge_count);
        compare("FTR_EN", ftr_en, awake,  code, edge_count);
        checks++;
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        // Reset and wake
        #5.0 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(LOAD_HOLD) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #(LOAD_HOLD) sleep = 1'b0;
        repeat (3) @(posedge clk);

        // Every code with SLEEP held high, then held low
        for (int level = 1; level >= 0; level--) begin
            for (int code = 0; code < 2 ** STATE_BITS; code++) begin
                @(negedge clk);
                sleep = level[0];
                #(HALF - LOAD_SETUP);
                load_state(code[STATE_BITS-1:0]);
                upsets++;
                for (int edge_count = 1; edge_count <= WATCHED; edge_count++) begin
                    @(posedge clk);
                    #(SETTLE);
                    if (edge_count >= SETTLED) check(code[STATE_BITS-1:0], edge_count);
                end
            end
        end

        $display("upsets = %0d", upsets);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
