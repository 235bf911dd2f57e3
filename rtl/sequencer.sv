// =============================================================================
// sequencer.sv          Sleep and wake sequencer on the always-on supply
// =============================================================================

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    output logic hdr_en,
    output logic ftr_en,
    output logic clamp,
    output logic iso,
    output logic acc_en,
    output logic ready
);

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Step register
    // -------------------------------------------------------------------------
    // SLEEP sampled low takes the wake step from any entry step, so a request
    // withdrawn during entry never waits for the entry to finish.
    typedef enum logic [1:0] {
        AWAKE  = 2'b00,
        DRAIN  = 2'b01,
        PARK   = 2'b11,
        ASLEEP = 2'b10
    } step_t;

    // Synthesis must keep these codes. A re-encoded register (one-hot) has
    // codes that SLEEP sampled in its setup window can reach and that never
    // leave AWAKE while SLEEP is high. The register is a plain vector so that
    // a testbench can force any code into it.
    (* fsm_encoding = "none" *) logic [1:0] step;
    step_t step_next;

    always_comb begin
        if (!sleep) begin
            step_next = AWAKE;
        end else begin
            unique case (step)
                AWAKE:   step_next = DRAIN;
                DRAIN:   step_next = PARK;
                PARK:    step_next = ASLEEP;
                default: step_next = ASLEEP;
            endcase
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) step <= ASLEEP;
        else          step <= step_next;
    end

    // -------------------------------------------------------------------------
    // Registered controls
    // -------------------------------------------------------------------------
    // Each control comes straight from a flip-flop, so none can glitch while
    // the step register changes.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ready  <= 1'b0;
            acc_en <= 1'b0;
            clamp  <= 1'b1;
            iso    <= 1'b1;
        end else begin
            ready  <= (step_next == AWAKE);
            acc_en <= (step_next == AWAKE) || (step_next == DRAIN);
            clamp  <= (step_next == PARK)  || (step_next == ASLEEP);
            iso    <= (step_next == ASLEEP);
        end
    end

    // -------------------------------------------------------------------------
    // Power switch enables
    // -------------------------------------------------------------------------
    // SLEEP low sets power_on at once, without CLK and in reset too. Only an
    // edge whose next step is ASLEEP clears it, or the reset while SLEEP is
    // high. Set and clear then overlap only for a gate delay after SLEEP falls
    // in reset, and Q rises whichever of them the cell lets win.
    logic power_on;
    logic power_clear_n;

    assign power_clear_n = reset_n | ~sleep;

    always_ff @(posedge clk or negedge sleep or negedge power_clear_n) begin
        if (!sleep)              power_on <= 1'b1;
        else if (!power_clear_n) power_on <= 1'b0;
        else                     power_on <= (step_next != ASLEEP);
    end

    assign hdr_en = power_on;
    assign ftr_en = power_on;

endmodule
