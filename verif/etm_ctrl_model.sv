// ======================================================================
// etm_ctrl_model.sv    reference model of the controller's rules
// ======================================================================
`timescale 1ns / 1ps

module etm_ctrl_model #(
    parameter int WAKE_TIMEOUT    = 75,
    parameter int SHUTDOWN_CYCLES = 100,
    parameter int SWAP_CYCLES     = 2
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

    localparam int SLEEP    = 0;
    localparam int WAKE     = 1;
    localparam int IDLE     = 2;
    localparam int TRACK    = 3;
    localparam int SHUTDOWN = 4;

    // ------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------
    // The gate is open whenever EN is high or the model is not asleep.
    int   state;
    logic gate_open;
    logic gated_clock;

    always @(clk or en or state) begin
        if (!clk) gate_open = en || state != SLEEP;
    end

    assign gated_clock = clk && gate_open;

    // ------------------------------------------------------------------
    // Inputs as seen two gated edges late
    // ------------------------------------------------------------------
    logic [6:0] first_stage, second_stage;
    wire  en_seen   = second_stage[0];
    wire  rdy_seen  = second_stage[1];
    wire  done_seen = second_stage[2];
    wire  h_seen    = second_stage[3];
    wire  b_seen    = second_stage[4];
    wire  bhi_seen  = second_stage[5];
    wire  blo_seen  = second_stage[6];

    // ------------------------------------------------------------------
    // Sequencer and level state
    // ------------------------------------------------------------------
    int   periods;            // gated edges since the state was entered
    logic precharge_on;
    logic leave_from_top;

    logic level;              // 1 selects the upper pair
    logic level_moved;        // the level changed at the last edge
    logic h_at_edge;          // H at the last edge
    logic h_moved_between;    // an H edge since the last edge
    logic dwell_at_edge;      // VIN/2 dwell seen at the last edge
    logic dwell_phase;        // phase held through that dwell
    logic in_swap;
    int   swap_periods;

    always @(h) h_moved_between = 1'b1;

    // ------------------------------------------------------------------
    // Combinational decode
    // ------------------------------------------------------------------
    logic h_used, dwell, phase_now;

    always_comb begin
        h_used    = level_moved ? h_at_edge : h;
        dwell     = level ^ h_used;
        phase_now = dwell_at_edge ? dwell_phase : b_seen;

        {sa, sb, swen, pre, laen, biasen, ready} = '0;
        case (state)
            WAKE: begin
                biasen = 1'b1;
                pre    = precharge_on;
            end
            IDLE: {biasen, laen, ready} = 3'b111;
            TRACK: begin
                {biasen, laen, ready, swen} = 4'b1111;
                if (dwell && !in_swap) {sa, sb} = {!phase_now, phase_now};
                else                   {sa, sb} = {level, level};
            end
            SHUTDOWN: begin
                {biasen, swen} = 2'b11;
                sb = leave_from_top && periods == 0;
            end
            default: ;
        endcase
    end

    // ------------------------------------------------------------------
    // Gated edge
    // ------------------------------------------------------------------
    always @(posedge gated_clock or negedge rst_n) begin
        if (!rst_n) begin
            first_stage     = '0;
            second_stage    = '0;
            state           = SLEEP;
            periods         = 0;
            precharge_on    = 1'b0;
            leave_from_top  = 1'b0;
            level           = 1'b0;
            level_moved     = 1'b0;
            h_at_edge       = 1'b0;
            h_moved_between = 1'b0;
            dwell_at_edge   = 1'b0;
            dwell_phase     = 1'b0;
            in_swap         = 1'b0;
            swap_periods    = 0;
        end else begin
            step();
        end
    end

    task automatic step();
        logic swap_starts, level_free, h_quiet, next_level;
        int   next_state;

        // balance swap and level move
        swap_starts = dwell_at_edge && !in_swap && state == TRACK &&
                      (dwell_phase ? blo_seen : bhi_seen);
        h_quiet     = !h_moved_between && h == h_at_edge;
        level_free  = h_quiet && !in_swap && !swap_starts;
        next_level  = level_free ? l : level;

        if (!dwell_at_edge) begin
            dwell_phase = b_seen;
            in_swap     = 1'b0;
        end else if (swap_starts) begin
            in_swap      = 1'b1;
            swap_periods = 0;
        end else if (in_swap) begin
            swap_periods++;
            if (swap_periods == SWAP_CYCLES) begin
                in_swap     = 1'b0;
                dwell_phase = !dwell_phase;
            end
        end
        dwell_at_edge = dwell;

        // states
        next_state = state;
        case (state)
            SLEEP:    if (en_seen) next_state = WAKE;
            WAKE: begin
                if (!en_seen)                                  next_state = SHUTDOWN;
                else if (precharge_on && done_seen)            next_state = IDLE;
                else if (periods >= WAKE_TIMEOUT)              next_state = IDLE;
                if (rdy_seen) precharge_on = 1'b1;
            end
            IDLE: begin
                if (!en_seen)    next_state = SHUTDOWN;
                else if (h_seen) next_state = TRACK;
            end
            TRACK:    if (!en_seen) next_state = SHUTDOWN;
            SHUTDOWN: if (periods >= SHUTDOWN_CYCLES) next_state = SLEEP;
            default:  next_state = SHUTDOWN;
        endcase

        if (next_state == SHUTDOWN && state != SHUTDOWN)
            leave_from_top = state == TRACK && sa && sb;
        if (next_state != WAKE) precharge_on = 1'b0;
        periods = next_state == state ? periods + 1 : 0;
        state   = next_state;

        // registers of the level select
        level_moved     = next_level != level;
        level           = next_level;
        h_at_edge       = h;
        h_moved_between = 1'b0;

        second_stage = first_stage;
        first_stage  = {blo, bhi, b, h, done, rdy, en};
    endtask

endmodule
