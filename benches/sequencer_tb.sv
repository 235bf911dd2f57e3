// =============================================================================
// sequencer_tb.sv          Sequencer against a model of its step table
// =============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime HALF          = 20.0;       // 25 MHz
    localparam realtime SETTLE        = 5.0;
    localparam realtime INPUT_DELAY   = 2.0;
    localparam realtime NEAR_EDGE     = 0.5;
    localparam realtime LATE_RISE     = 0.1;
    localparam realtime EARLY_RISE    = 0.3;
    localparam realtime CLOCK_TO_Q    = 1.5;        // the cell models' unit delay and a margin
    localparam int      SEED          = 20261224;
    localparam int      RANDOM_CYCLES = 40000;
    localparam int      SHOWN         = 20;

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

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    // Clearing running stops CLK at its next fall, so CLK only ever stops low.
    logic running = 1'b0;

    initial forever begin
        #(HALF);
        if (running || clk) clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Step table model
    // -------------------------------------------------------------------------
    // depth counts the rising edges that have sampled SLEEP high since it was
    // last sampled low: 0 is awake, 1 to 3 follow entry edges 0 to 2, and 3
    // is asleep. After RST_N rises the reset synchroniser holds the steps
    // for two more rising edges.
    //
    // power is the power flip-flop that drives HDR_EN and FTR_EN. SLEEP low
    // sets it at once. An edge that leaves the step asleep clears it, and so
    // does the reset while SLEEP is high. power_fell and fall_window give the
    // time of its last fall and how long the design may take to follow.
    int      depth       = 3;
    int      holding     = 2;
    int      taken [4][4];
    logic    power       = 1'b0;
    realtime power_fell  = 0.0;
    realtime fall_window = 0.0;

    function automatic bit in_reset();
        return !rst_n || holding > 0;
    endfunction

    task automatic set_power(input logic level, input realtime window);
        if (power === 1'b1 && level === 1'b0) begin
            power_fell  = $realtime;
            fall_window = window;
        end
        power = level;
    endtask

    // RST_N falling reaches the power flip-flop through the reset synchroniser.
    always @(negedge rst_n) begin
        depth   = 3;
        holding = 2;
        set_power(!sleep, 2.0 * CLOCK_TO_Q);
    end

    always @(sleep) begin
        if (!sleep)          set_power(1'b1, 0.0);
        else if (in_reset()) set_power(1'b0, CLOCK_TO_Q);
    end

    always @(posedge clk) begin
        int last;
        bit reset_held;
        last       = depth;
        reset_held = in_reset();
        if (!rst_n) begin
            depth   = 3;
            holding = 2;
        end else if (holding > 0) begin
            holding--;
        end else begin
            depth = sleep ? ((depth < 3) ? depth + 1 : 3) : 0;
            taken[last][depth]++;
        end
        set_power(!sleep || (!reset_held && depth < 3), CLOCK_TO_Q);
    end

    // -------------------------------------------------------------------------
    // Comparison
    // -------------------------------------------------------------------------
    int    failures = 0;
    int    checks   = 0;
    string phase    = "power-up";

    task automatic compare(input string name, input logic actual, input logic wanted, input string moment);
        if (actual !== wanted) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %0.1f ns, %s, %s: %s = %b, the step table gives %b (depth %0d, SLEEP %b, RST_N %b)",
                         $realtime, phase, moment, name, actual, wanted, depth, sleep, rst_n);
        end
    endtask

    task automatic check(input string moment);
        compare("READY",  ready,  depth == 0, moment);
        compare("ACC_EN", acc_en, depth <= 1, moment);
        compare("CLAMP",  clamp,  depth >= 2, moment);
        compare("ISO",    iso,    depth == 3, moment);
        compare("HDR_EN", hdr_en, power,      moment);
        compare("FTR_EN", ftr_en, power,      moment);
        checks++;
    endtask

    // An edge check is skipped while an input change is still settling,
    // because the cell models take a unit delay a stage and the check made
    // SETTLE after that change covers it.
    realtime changed = 0.0;

    always @(sleep or rst_n) changed = $realtime;

    always @(posedge clk)    #(SETTLE) if ($realtime - changed >= SETTLE) check("after the rising edge");
    always @(negedge clk)    #(SETTLE) if ($realtime - changed >= SETTLE) check("after the falling edge");
    always @(sleep or rst_n) #(SETTLE) check("after an input changed");

    // -------------------------------------------------------------------------
    // Glitch monitor
    // -------------------------------------------------------------------------
    // Every fall of an enable, however short, must follow a fall of the model
    // within its window.
    int   falls    = 0;
    logic hdr_last = 1'bx;
    logic ftr_last = 1'bx;

    task automatic fall(input string name);
        falls++;
        if (power !== 1'b0 || $realtime - power_fell > fall_window) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %0.1f ns, %s: %s fell, the model is %b and last fell at %0.1f ns (depth %0d, SLEEP %b, RST_N %b)",
                         $realtime, phase, name, power, power_fell, depth, sleep, rst_n);
        end
    endtask

    always @(hdr_en) begin
        if (hdr_last === 1'b1) fall("HDR_EN");
        hdr_last = hdr_en;
    end

    always @(ftr_en) begin
        if (ftr_last === 1'b1) fall("FTR_EN");
        ftr_last = ftr_en;
    end

    // -------------------------------------------------------------------------
    // Host actions
    // -------------------------------------------------------------------------
    // Inputs change just after a rising edge, as the host drives them.
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #(INPUT_DELAY);
    endtask

    task automatic drive_sleep(input logic level, input int after_edges);
        edges(after_edges);
        sleep = level;
    endtask

    // SLEEP changes NEAR_EDGE before or after a rising edge, so that edge
    // samples the new or the old level.
    task automatic drive_sleep_near_edge(input logic level, input int after_edges, input bit early);
        repeat (after_edges) @(posedge clk);
        if (early) #(2.0 * HALF - NEAR_EDGE);
        else        #(NEAR_EDGE);
        sleep = level;
    endtask

    task automatic reset_pulse(input realtime offset, input int held_edges);
        @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        edges(held_edges);
        rst_n = 1'b1;
    endtask

    task automatic stop_clock(input int microseconds, input bit wake_while_stopped);
        running = 1'b0;
        wait (!clk);
        repeat (microseconds) begin
            #1000.0;
            check("with CLK stopped");
        end
        if (wake_while_stopped) begin
            sleep = 1'b0;
            #1000.0;
            check("with CLK stopped after SLEEP fell");
        end
        running = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Directed sequences
    // -------------------------------------------------------------------------
    task automatic directed();
        phase = "reset with CLK stopped";
        #5.0 rst_n = 1'b0;
        #10.0;

        phase = "wake from reset";
        running = 1'b1;
        edges(3);
        rst_n = 1'b1;
        edges(4);
        sleep = 1'b0;
        edges(3);

        phase = "sleep entry";
        sleep = 1'b1;
        edges(6);

        for (int entry_edge = 0; entry_edge <= 2; entry_edge++) begin
            phase = $sformatf("SLEEP falls after entry edge %0d", entry_edge);
            drive_sleep(1'b0, 3);
            drive_sleep(1'b1, 2);
            drive_sleep(1'b0, entry_edge + 1);
            edges(2);
        end

        for (int entry_edge = 0; entry_edge <= 3; entry_edge++) begin
            for (int side = 0; side < 4; side++) begin
                phase = $sformatf("SLEEP rises %s an edge, falls %s an edge after entry edge %0d",
                                  side[0] ? "before" : "after", side[1] ? "before" : "after", entry_edge);
                drive_sleep_near_edge(1'b1, 3, side[0]);
                drive_sleep_near_edge(1'b0, entry_edge + 1, side[1]);
                edges(3);
            end
        end

        // The wake edge samples SLEEP low, and SLEEP rises inside the power
        // flip-flop's clock-to-Q after it.
        phase = "SLEEP rises just after the wake edge";
        drive_sleep(1'b1, 1);
        drive_sleep(1'b0, 4);
        @(posedge clk);
        #(EARLY_RISE);
        sleep = 1'b1;
        edges(4);

        for (int entry_edge = 0; entry_edge <= 3; entry_edge++) begin
            phase = $sformatf("SLEEP rises just before an edge at depth %0d", entry_edge);
            drive_sleep(1'b0, 3);
            edges(3);
            if (entry_edge > 0) begin
                sleep = 1'b1;
                drive_sleep(1'b0, entry_edge);
            end
            #(2.0 * HALF - INPUT_DELAY - LATE_RISE);
            sleep = 1'b1;
            edges(4);
        end

        phase = "SLEEP low and back between two edges while asleep";
        edges(1);
        #(HALF / 2.0 - INPUT_DELAY);
        sleep = 1'b0;
        #(HALF);
        sleep = 1'b1;
        edges(3);

        phase = "CLK stopped asleep";
        drive_sleep(1'b1, 1);
        edges(4);
        stop_clock(10, 0);
        edges(3);

        phase = "SLEEP falls with CLK stopped";
        stop_clock(5, 1);
        edges(3);

        phase = "reset released with SLEEP low";
        reset_pulse(7.0, 2);
        edges(5);

        // RST_N falls during CLK high after even edges and during CLK low after
        // odd ones, and an entry edge of 3 means asleep.
        for (int entry_edge = 0; entry_edge <= 3; entry_edge++) begin
            phase = $sformatf("RST_N falls after entry edge %0d", entry_edge);
            drive_sleep(1'b1, 2);
            edges(entry_edge);
            reset_pulse(7.0 + 20.0 * (entry_edge % 2), 2);
            edges(5);
            sleep = 1'b0;
            edges(5);
        end
    endtask

    // -------------------------------------------------------------------------
    // Random sequence
    // -------------------------------------------------------------------------
    // SLEEP toggles on a quarter of the edges, which reaches every step often.
    // Resets and clock stops are rare and keep to the host's rules.
    task automatic random_sequence();
        int seed = SEED;
        int resets = 0;
        int stops  = 0;

        phase = "random sequence";
        edges(1);
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            int roll;
            roll = $unsigned($random(seed)) % 1000;
            if (roll < 3) begin
                reset_pulse(3.0 + ($unsigned($random(seed)) % 34), 1 + ($unsigned($random(seed)) % 3));
                resets++;
            end else if (roll < 6 && depth == 3 && sleep) begin
                stop_clock(1 + ($unsigned($random(seed)) % 3), $unsigned($random(seed)) % 2);
                stops++;
                edges(1);
            end else begin
                if (roll < 250) sleep = ~sleep;
                edges(1);
            end
        end

        $display("random sequence: %0d cycles, %0d resets, %0d clock stops", RANDOM_CYCLES, resets, stops);
    endtask

    // -------------------------------------------------------------------------
    // Step coverage
    // -------------------------------------------------------------------------
    task automatic step_coverage();
        for (int from = 0; from <= 3; from++) begin
            for (int to = 0; to <= 3; to++) begin
                bit legal;
                legal = (to == 0) || (to == from + 1) || (from == 3 && to == 3);
                if (legal && taken[from][to] == 0) begin
                    failures++;
                    $display("FAIL no rising edge took depth %0d to depth %0d", from, to);
                end
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        directed();
        random_sequence();
        step_coverage();

        $display("enable falls: %0d", falls);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
