// ======================================================================
// etm_ctrl.sv    switch-state and wake-up controller
// ======================================================================
`timescale 1ns / 1ps

module etm_ctrl #(
    parameter int WAKE_TIMEOUT    = 75,   // 1.5 us at 50 MHz
    parameter int SHUTDOWN_CYCLES = 100,  // 2 us for the inductor current to decay
    parameter int SWAP_CYCLES     = 2     // pass-through level during a balance swap
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic rdy,
    input  logic done,
    input  logic h,
    input  logic l,
    input  logic b,
    input  logic bhi,
    input  logic blo,
    output logic sa,
    output logic sb,
    output logic swen,
    output logic pre,
    output logic laen,
    output logic biasen,
    output logic ready
);

    // ------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------
    typedef enum logic [2:0] {
        SLEEP    = 3'd0,
        WAKE     = 3'd1,
        IDLE     = 3'd2,
        TRACK    = 3'd3,
        SHUTDOWN = 3'd4
    } state_t;

    state_t state;

    // ------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------
    // EN opens the gate asynchronously, so no flop toggles while asleep.
    // A flow that defines OPENROAD_CLKGATE maps the gate onto the kit's
    // clock-gating cell, which holds the same latch and AND.
    logic awake;
    logic gclk;

`ifdef OPENROAD_CLKGATE
    OPENROAD_CLKGATE clock_gate (.CK(clk), .E(en | awake), .GCK(gclk));
`else
    logic clock_enable;

    always_latch begin
        if (!clk) clock_enable = en | awake;
    end

    assign gclk = clk & clock_enable;
`endif

    // ------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------
    logic [1:0] en_sync, rdy_sync, done_sync, h_sync, b_sync, bhi_sync, blo_sync;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync   <= '0;
            rdy_sync  <= '0;
            done_sync <= '0;
            h_sync    <= '0;
            b_sync    <= '0;
            bhi_sync  <= '0;
            blo_sync  <= '0;
        end else begin
            en_sync   <= {en_sync[0], en};
            rdy_sync  <= {rdy_sync[0], rdy};
            done_sync <= {done_sync[0], done};
            h_sync    <= {h_sync[0], h};
            b_sync    <= {b_sync[0], b};
            bhi_sync  <= {bhi_sync[0], bhi};
            blo_sync  <= {blo_sync[0], blo};
        end
    end

    wire en_s   = en_sync[1];
    wire rdy_s  = rdy_sync[1];
    wire done_s = done_sync[1];
    wire h_s    = h_sync[1];
    wire b_s    = b_sync[1];
    wire bhi_s  = bhi_sync[1];
    wire blo_s  = blo_sync[1];

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------
    logic [7:0] count;
    logic       precharging;
    logic       from_top;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= SLEEP;
            count       <= '0;
            precharging <= 1'b0;
            awake       <= 1'b0;
            from_top    <= 1'b0;
        end else begin
            case (state)
                SLEEP: begin
                    count       <= '0;
                    precharging <= 1'b0;
                    awake       <= en_s;
                    if (en_s) state <= WAKE;
                end

                WAKE: begin
                    awake <= 1'b1;
                    count <= count + 8'd1;
                    if (rdy_s) precharging <= 1'b1;
                    if (!en_s) begin
                        state    <= SHUTDOWN;
                        count    <= '0;
                        from_top <= 1'b0;
                    end else if ((precharging && done_s) || count >= WAKE_TIMEOUT) begin
                        state       <= IDLE;
                        precharging <= 1'b0;
                    end
                end

                IDLE: begin
                    awake <= 1'b1;
                    if (!en_s) begin
                        state    <= SHUTDOWN;
                        count    <= '0;
                        from_top <= 1'b0;
                    end else if (h_s) begin
                        state <= TRACK;
                    end
                end

                TRACK: begin
                    awake <= 1'b1;
                    if (!en_s) begin
                        state    <= SHUTDOWN;
                        count    <= '0;
                        from_top <= sa & sb;
                    end
                end

                SHUTDOWN: begin
                    awake <= 1'b1;
                    count <= count + 8'd1;
                    if (count >= SHUTDOWN_CYCLES) begin
                        state <= SLEEP;
                        awake <= 1'b0;
                    end
                end

                default: begin
                    state <= SHUTDOWN;
                    count <= '0;
                    awake <= 1'b1;
                end
            endcase
        end
    end

    // ------------------------------------------------------------------
    // Level select
    // ------------------------------------------------------------------
    // L moves a pair only at a clock edge, and only when H did not change
    // in the period before it and no balance swap is under way or starts.
    // For one period after an L move the decode takes H as sampled at that
    // edge. Two pairs therefore never move less than one clock period
    // apart, so their hard commutations never overlap.
    //
    // A sample of H misses a glitch that returns before the next edge, so
    // two flops toggled by H's own edges mark every rise and every fall.
    // Two whole H pulses inside one clock period would still pass unseen.
    logic h_rise_toggle, h_fall_toggle;
    logic [1:0] h_toggles_q;

    always_ff @(posedge h or negedge rst_n) begin
        if (!rst_n) h_rise_toggle <= 1'b0;
        else        h_rise_toggle <= ~h_rise_toggle;
    end

    always_ff @(negedge h or negedge rst_n) begin
        if (!rst_n) h_fall_toggle <= 1'b0;
        else        h_fall_toggle <= ~h_fall_toggle;
    end

    logic level, level_q, h_q;
    logic middle_q;
    logic phase_held;
    logic swapping;
    logic [3:0] swap_count;

    wire h_quiet = h == h_q && {h_rise_toggle, h_fall_toggle} == h_toggles_q;

    wire swap_wanted = middle_q && !swapping &&
                       ((!phase_held && bhi_s) || (phase_held && blo_s));

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            level       <= 1'b0;
            level_q     <= 1'b0;
            h_q         <= 1'b0;
            h_toggles_q <= '0;
        end else begin
            if (h_quiet && !swapping && !(swap_wanted && state == TRACK)) level <= l;
            level_q     <= level;
            h_q         <= h;
            h_toggles_q <= {h_rise_toggle, h_fall_toggle};
        end
    end

    wire h_move = (level == level_q) ? h : h_q;

    // ------------------------------------------------------------------
    // Balance phase of the VIN/2 dwell
    // ------------------------------------------------------------------
    // The phase is taken from B when a dwell begins and held through it.
    // A swap passes through the pair's other level, so only one pair
    // changes at a time.
    wire middle = level ^ h_move;
    wire phase  = middle_q ? phase_held : b_s;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            middle_q   <= 1'b0;
            phase_held <= 1'b0;
            swapping   <= 1'b0;
            swap_count <= '0;
        end else begin
            middle_q <= middle;
            if (!middle_q) begin
                phase_held <= b_s;
                swapping   <= 1'b0;
            end else if (swap_wanted && state == TRACK) begin
                swapping   <= 1'b1;
                swap_count <= 4'(SWAP_CYCLES - 1);
            end else if (swapping) begin
                if (swap_count == '0) begin
                    swapping   <= 1'b0;
                    phase_held <= ~phase_held;
                end else begin
                    swap_count <= swap_count - 4'd1;
                end
            end
        end
    end

    // ------------------------------------------------------------------
    // Switch decode
    // ------------------------------------------------------------------
    // H and the held phase act without clock latency in TRACK.
    always_comb begin
        sa     = 1'b0;
        sb     = 1'b0;
        swen   = 1'b0;
        pre    = 1'b0;
        laen   = 1'b0;
        biasen = 1'b0;
        ready  = 1'b0;

        case (state)
            WAKE: begin
                biasen = 1'b1;
                pre    = precharging;
            end

            IDLE: begin
                biasen = 1'b1;
                laen   = 1'b1;
                ready  = 1'b1;
            end

            TRACK: begin
                biasen = 1'b1;
                laen   = 1'b1;
                ready  = 1'b1;
                swen   = 1'b1;
                if (!middle || swapping) begin
                    sa = level;
                    sb = level;
                end else begin
                    sa = ~phase;
                    sb = phase;
                end
            end

            // Leaving VIN, pair A opens one period ahead of pair B.
            SHUTDOWN: begin
                biasen = 1'b1;
                swen   = 1'b1;
                sb     = from_top && count == '0;
            end

            default: ;
        endcase
    end

endmodule
