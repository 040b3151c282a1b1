// =============================================================================
// pixel_logic.sv  counter, configuration and readout chain of one pixel
// =============================================================================

module pixel_logic (
    input  logic       hit,
    input  logic       clk,
    output logic       en,
    input  logic       shutter,
    input  logic       rd_clk,
    input  logic       cfg_load,
    input  logic       rst_n,
    input  logic       chain_in,
    output logic       chain_out,
    output logic [3:0] trim,
    output logic       tp_en,
    output logic       mask
);

    localparam int BITS = 10;

    // configuration word {mode, mask, tp_en, trim}
    localparam int TP_EN = 4;
    localparam int MASK  = 5;
    localparam int MODE  = 6;
    localparam logic [6:0] CONFIG_RESET = 7'b0100000;

    logic [6:0]      live;
    logic [6:0]      shadow;
    logic [BITS-1:0] count;
    logic [BITS-1:0] stage_clk;
    logic [BITS-1:0] ripple_clk;
    logic [BITS-1:0] chain_previous;
    logic            seen;
    logic            seen_clear_n;
    logic            shift;
    logic            shift_clear_n;
    logic            count_clear_n;
    logic            saturated;
    logic            event_mode;
    logic            shadow_clk;

    assign trim       = live[3:0];
    assign tp_en      = live[TP_EN];
    assign mask       = live[MASK];
    assign event_mode = live[MODE];
    assign saturated  = &count;

    // -------------------------------------------------------------------------
    // Hit and oscillator enable
    // -------------------------------------------------------------------------

    assign seen_clear_n = rst_n & shutter;

    // seen is held cleared while the shutter is closed, so only a rising
    // edge of hit inside the frame can arm the counter.
    always_ff @(posedge hit or negedge seen_clear_n)
        if (!seen_clear_n)
            seen <= 1'b0;
        else if (!mask)
            seen <= 1'b1;

    assign en = hit & shutter & seen & ~saturated & ~event_mode;

    // -------------------------------------------------------------------------
    // Hand-over to the readout clock
    // -------------------------------------------------------------------------

    // shift rises on the first falling edge of rd_clk after the shutter's
    // fall, so the stage clocks below switch to rd_clk while it is low and
    // that first pulse shifts nothing. The ring has stopped by then.
    assign shift_clear_n = rst_n & ~shutter;

    always_ff @(negedge rd_clk or negedge shift_clear_n)
        if (!shift_clear_n)
            shift <= 1'b0;
        else
            shift <= 1'b1;

    // -------------------------------------------------------------------------
    // Ripple counter
    // -------------------------------------------------------------------------

    // Held cleared from the shutter's rise to the first hit. At the
    // shutter's fall seen clears only after shutter has fallen, so this
    // clear cannot pulse and lose the count.
    assign count_clear_n = rst_n & ~(shutter & ~seen);

    // First stage: ring edges in ToT mode, the fall of each hit in event
    // mode. Gated by saturated, so no edge reaches it at full scale.
    // The event clock takes shutter, not seen: seen rises just after the
    // first hit's edge, while a slow hit from the discriminator can still
    // read low, and NOT hit AND seen then pulsed once at that rise. The
    // counter is held cleared until seen anyway.
    assign ripple_clk[0] = (event_mode ? (~hit & shutter) : clk) & ~saturated;

    // later stages toggle when the stage before falls (its carry)
    assign ripple_clk[BITS-1:1] = ~count[BITS-2:0];

    // chain: chain_in, shadow[0] to shadow[6], count[0] to count[9], chain_out
    assign chain_previous = {count[BITS-2:0], shadow[6]};

    // While shifting, every stage takes rd_clk and the previous chain bit.
    // The clock source switches only while both sides are quiet: at the
    // hand-over rd_clk is low, and at the shutter's rise a stage whose
    // ripple source is high sees a rising edge, but the counter is held
    // cleared then.
    for (genvar i = 0; i < BITS; i++) begin : stage
        assign stage_clk[i] = shift ? rd_clk : ripple_clk[i];

        always_ff @(posedge stage_clk[i] or negedge count_clear_n)
            if (!count_clear_n)
                count[i] <= 1'b0;
            else
                count[i] <= shift ? chain_previous[i] : ~count[i];
    end

    assign chain_out = count[BITS-1];

    // -------------------------------------------------------------------------
    // Configuration
    // -------------------------------------------------------------------------

    // rd_clk is gated by shift, which changes only while rd_clk is low.
    assign shadow_clk = rd_clk & shift;

    always_ff @(posedge shadow_clk or negedge rst_n)
        if (!rst_n)
            shadow <= '0;
        else
            shadow <= {shadow[5:0], chain_in};

    // A strobe while the shutter is open is ignored, so no trim code or
    // mask changes during a frame.
    always_ff @(posedge cfg_load or negedge rst_n)
        if (!rst_n)
            live <= CONFIG_RESET;
        else if (!shutter)
            live <= shadow;

endmodule
