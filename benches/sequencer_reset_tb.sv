// =============================================================================
// sequencer_reset_tb.sv          Sequencer outputs known once reset is applied
// =============================================================================

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam realtime HALF    = 20.0;
    localparam int      OUTPUTS = 6;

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

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------
    // Each output is tested alone, because $isunknown of an inline
    // concatenation returned 1 for known values in this Icarus release.
    bit    unknown [OUTPUTS];
    string names   [OUTPUTS] = '{"HDR_EN", "FTR_EN", "CLAMP", "ISO", "ACC_EN", "READY"};
    int    checks  = 0;

    task automatic mark(input int index, input logic value, input string moment);
        if ($isunknown(value)) begin
            if (!unknown[index]) $display("UNKNOWN %s = %b %s", names[index], value, moment);
            unknown[index] = 1'b1;
        end
    endtask

    task automatic look(input string moment);
        mark(0, hdr_en, moment);
        mark(1, ftr_en, moment);
        mark(2, clamp,  moment);
        mark(3, iso,    moment);
        mark(4, acc_en, moment);
        mark(5, ready,  moment);
        checks++;
    endtask

    // -------------------------------------------------------------------------
    // Reset from power-up
    // -------------------------------------------------------------------------
    // Every register starts unknown. RST_N falls with CLK stopped, so only the
    // asynchronous reset can clear them, then CLK runs with RST_N still low.
    initial begin
        int count;

        #5.0 rst_n = 1'b0;
        #1.0 look("after RST_N fell, CLK stopped, SLEEP high");

        repeat (3) begin
            #(HALF) clk = 1'b1;
            #1.0    look("after a rising edge in reset, SLEEP high");
            #(HALF - 1.0) clk = 1'b0;
        end

        sleep = 1'b0;
        #1.0 look("in reset, SLEEP low");
        repeat (3) begin
            #(HALF) clk = 1'b1;
            #1.0    look("after a rising edge in reset, SLEEP low");
            #(HALF - 1.0) clk = 1'b0;
        end

        count = 0;
        foreach (unknown[index]) count += unknown[index];
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
