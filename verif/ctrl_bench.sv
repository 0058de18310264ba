// ======================================================================
// ctrl_bench.sv    self-checking bench of the controller
// ======================================================================
`timescale 1ns / 1ps

module ctrl_bench;

    parameter int  SEED   = 20261220;
    parameter int  BURSTS = 80;

    localparam real PERIOD          = 20.0;
    localparam int  WAKE_TIMEOUT    = 75;
    localparam int  SHUTDOWN_CYCLES = 100;
    localparam int  SWAP_CYCLES     = 2;
    localparam int  SLEEP = 0, WAKE = 1, IDLE = 2, TRACK = 3, SHUTDOWN = 4;

    // ------------------------------------------------------------------
    // Device and model
    // ------------------------------------------------------------------
    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b0, rdy = 1'b0, done = 1'b0;
    logic h = 1'b0, l = 1'b0, b = 1'b0, bhi = 1'b0, blo = 1'b0;

    logic sa, sb, swen, pre, laen, biasen, ready;
    logic m_sa, m_sb, m_swen, m_pre, m_laen, m_biasen, m_ready;

    etm_ctrl dut (
        .clk, .rst_n, .en, .rdy, .done, .h, .l, .b, .bhi, .blo,
        .sa, .sb, .swen, .pre, .laen, .biasen, .ready
    );

    etm_ctrl_model model (
        .clk, .rst_n, .en, .rdy, .done, .h, .l, .b, .bhi, .blo,
        .sa(m_sa), .sb(m_sb), .swen(m_swen), .pre(m_pre), .laen(m_laen),
        .biasen(m_biasen), .ready(m_ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Check bookkeeping
    // ------------------------------------------------------------------
    int failures = 0;
    int checks   = 0;

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            if (failures <= 25) $display("FAIL %0.3f ns: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------
    // Random phases
    // ------------------------------------------------------------------
    // One stream of draws for each source, so that a change in one leaves
    // the others as they were.
    localparam int MAIN = 0, H_STREAM = 1, L_STREAM = 2, B_STREAM = 3, FLAG_STREAM = 4;

    integer seed_main = SEED, seed_h = SEED + 1, seed_l = SEED + 2;
    integer seed_b = SEED + 3, seed_flags = SEED + 4;

    function automatic int pick(input int stream, input int low, input int high);
        int value;
        case (stream)
            H_STREAM:    value = $random(seed_h);
            L_STREAM:    value = $random(seed_l);
            B_STREAM:    value = $random(seed_b);
            FLAG_STREAM: value = $random(seed_flags);
            default:     value = $random(seed_main);
        endcase
        return low + (value & 32'h7fff_ffff) % (high - low + 1);
    endfunction

    // An offset into the clock period, never on an edge.
    function automatic real phase(input int stream);
        real offset;
        offset = 0.1 + 0.01 * pick(stream, 0, 1978);
        if (offset == PERIOD / 2) offset += 0.05;
        return offset;
    endfunction

    task automatic cycles_then_phase(input int stream, input int count);
        repeat (count) @(posedge clk);
        #(phase(stream));
    endtask

    // ------------------------------------------------------------------
    // Coverage
    // ------------------------------------------------------------------
    int state_visits [5];
    int transitions  [5][5];
    int swaps_low, swaps_high;
    int en_toggles_wake, en_toggles_shutdown;
    int timeouts, done_before_rdy;
    int h_glitches, l_glitches, en_pulses_sleep;
    int sleep_checks;
    int level_moves_after_glitch;

    // ------------------------------------------------------------------
    // Comparator inputs
    // ------------------------------------------------------------------
    // H, L, B, BHI and BLO move only while the bias is on, as the
    // comparators do, and glitch now and then at random phases.
    logic analog_on;
    assign analog_on = biasen === 1'b1;

    // At most one H glitch falls in a clock period, as the comparator's
    // delay and hysteresis allow.
    logic h_held_low = 1'b0;
    int   h_wait;
    logic h_glitched = 1'b0;
    logic h_before_glitch;

    // The comparators' outputs fall 1 ns after their bias goes, which is
    // before the clock gate closes. BIASEN is read again then, because the
    // decode's default assignments make zero-width pulses on it.
    always @(negedge analog_on) begin
        #(1.0);
        if (!analog_on) {h, l, b, bhi, blo} = '0;
    end

    initial begin : h_source
        forever begin
            if (!analog_on || h_held_low) begin
                h = 1'b0;
                wait (analog_on && !h_held_low);
            end
            h_wait = pick(H_STREAM, 0, 9) < 2 ? pick(H_STREAM, 0, 1) : pick(H_STREAM, 2, 25);
            if (h_glitched && h_wait == 0) h_wait = 1;
            cycles_then_phase(H_STREAM, h_wait);
            h_glitched = 1'b0;
            if (!analog_on || h_held_low) continue;
            if (pick(H_STREAM, 0, 9) < 2) begin
                h_before_glitch = h;
                h = ~h_before_glitch;
                #(0.2 + 0.1 * pick(H_STREAM, 0, 48));
                h = h_before_glitch && analog_on;
                h_glitches++;
                h_glitched = 1'b1;
            end else begin
                h = ~h;
            end
        end
    end

    initial begin : l_source
        forever begin
            if (!analog_on) begin
                l = 1'b0;
                @(posedge analog_on);
            end
            cycles_then_phase(L_STREAM, pick(L_STREAM, 3, 60));
            if (!analog_on) continue;
            if (pick(L_STREAM, 0, 9) < 3) begin
                l = ~l;
                #(0.2 + 0.1 * pick(L_STREAM, 0, 48));
                l = ~l && analog_on;
                l_glitches++;
            end else begin
                l = ~l;
            end
        end
    end

    initial begin : b_source
        forever begin
            if (!analog_on) begin
                b = 1'b0;
                @(posedge analog_on);
            end
            cycles_then_phase(B_STREAM, pick(B_STREAM, 1, 30));
            if (analog_on) b = ~b;
        end
    end

    // BHI and BLO are never high together, as CF is above or below.
    initial begin : balance_flags
        forever begin
            if (!analog_on) begin
                {bhi, blo} = 2'b00;
                @(posedge analog_on);
            end
            cycles_then_phase(FLAG_STREAM, pick(FLAG_STREAM, 2, 40));
            if (!analog_on) continue;
            case (pick(FLAG_STREAM, 0, 2))
                0: {bhi, blo} = 2'b10;
                1: {bhi, blo} = 2'b01;
                default: {bhi, blo} = 2'b00;
            endcase
        end
    end

    // ------------------------------------------------------------------
    // Bursts
    // ------------------------------------------------------------------
    task automatic wake_inputs(input int style);
        // style 0: RDY then DONE; 1: DONE before RDY; 2: no RDY;
        // 3: RDY without DONE; 4: EN falls and rises inside WAKE
        case (style)
            0: begin
                cycles_then_phase(MAIN, pick(MAIN, 2, 20));
                rdy = 1'b1;
                wait (pre === 1'b1);
                cycles_then_phase(MAIN, pick(MAIN, 0, 25));
                done = 1'b1;
            end
            1: begin
                cycles_then_phase(MAIN, pick(MAIN, 1, 10));
                done = 1'b1;
                done_before_rdy++;
                cycles_then_phase(MAIN, pick(MAIN, 1, 20));
                rdy = 1'b1;
            end
            2: timeouts++;
            3: begin
                cycles_then_phase(MAIN, pick(MAIN, 2, 20));
                rdy = 1'b1;
                timeouts++;
            end
            default: begin
                cycles_then_phase(MAIN, pick(MAIN, 0, 30));
                if (pick(MAIN, 0, 1)) rdy = 1'b1;
                cycles_then_phase(MAIN, pick(MAIN, 0, 20));
                if (dut.state == WAKE) en_toggles_wake++;
                en = 1'b0;
                cycles_then_phase(MAIN, pick(MAIN, 0, 3));
                en = 1'b1;
            end
        endcase
    endtask

    task automatic burst();
        int style;

        // asleep, sometimes with a short EN pulse
        cycles_then_phase(MAIN, pick(MAIN, 3, 30));
        if (pick(MAIN, 0, 3) == 0 && dut.state == SLEEP) begin
            en = 1'b1;
            #(0.5 + 0.1 * pick(MAIN, 0, 250));
            en = 1'b0;
            en_pulses_sleep++;
            cycles_then_phase(MAIN, pick(MAIN, 4, 12));
        end

        // wake, sometimes with H held low so that EN falls in IDLE
        h_held_low = pick(MAIN, 0, 7) == 0;
        en = 1'b1;
        style = pick(MAIN, 0, 4);
        fork
            wake_inputs(style);
        join_none
        wait (dut.state == IDLE || dut.state == SHUTDOWN);
        disable fork;

        // idle and tracking
        if (dut.state != SHUTDOWN)
            cycles_then_phase(MAIN, h_held_low ? pick(MAIN, 0, 10) : pick(MAIN, 20, 500));

        // shutdown, sometimes with EN toggling inside it
        en = 1'b0;
        wait (dut.state == SHUTDOWN);
        if (pick(MAIN, 0, 1)) begin
            repeat (pick(MAIN, 1, 4)) begin
                cycles_then_phase(MAIN, pick(MAIN, 1, 20));
                if (dut.state == SHUTDOWN) en_toggles_shutdown++;
                en = 1'b1;
                cycles_then_phase(MAIN, pick(MAIN, 0, 10));
                en = 1'b0;
            end
        end
        wait (dut.state == SLEEP);
        h_held_low = 1'b0;

        // the analog blocks lose their outputs once the bias is off
        cycles_then_phase(MAIN, pick(MAIN, 0, 3));
        rdy  = 1'b0;
        done = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // Model against device
    // ------------------------------------------------------------------
    task automatic compare(input string where);
        int state;
        state = int'(dut.state);

        check({sa, sb, swen, pre, laen, biasen, ready} ===
              {m_sa, m_sb, m_swen, m_pre, m_laen, m_biasen, m_ready},
              $sformatf("%s: outputs %b against model %b in state %0d", where,
                        {sa, sb, swen, pre, laen, biasen, ready},
                        {m_sa, m_sb, m_swen, m_pre, m_laen, m_biasen, m_ready}, state));
        check(state == model.state,
              $sformatf("%s: state %0d against model %0d", where, state, model.state));
        check(state >= SLEEP && state <= SHUTDOWN,
              $sformatf("%s: illegal state %0d", where, state));

        // state table, read on its own
        case (state)
            SLEEP:    check({sa, sb, swen, pre, laen, biasen, ready} === 7'b0,
                            $sformatf("%s: outputs %b in SLEEP", where, {sa, sb, swen, pre, laen, biasen, ready}));
            WAKE:     check({swen, laen, biasen, ready, sa, sb} === 6'b001000,
                            $sformatf("%s: outputs in WAKE", where));
            IDLE:     check({swen, pre, laen, biasen, ready, sa, sb} === 7'b0011100,
                            $sformatf("%s: outputs in IDLE", where));
            TRACK:    check({swen, pre, laen, biasen, ready} === 5'b10111,
                            $sformatf("%s: outputs in TRACK", where));
            SHUTDOWN: check({swen, pre, laen, biasen, ready, sa} === 6'b100100,
                            $sformatf("%s: outputs in SHUTDOWN", where));
            default: ;
        endcase
    endtask

    always @(negedge clk) if (rst_n) compare("mid-period");
    always @(posedge clk) if (rst_n) #0.001 compare("after edge");
    always @(en or rdy or done or h or l or b or bhi or blo) if (rst_n) #0.001 compare("after input");

    // ------------------------------------------------------------------
    // Transitions
    // ------------------------------------------------------------------
    int previous_state = SLEEP;

    int   new_state;
    logic legal;

    always @(dut.state) if (rst_n) begin
        new_state = int'(dut.state);
        legal =
            (previous_state == SLEEP && new_state == WAKE)     ||
            (previous_state == WAKE && new_state == IDLE)     ||
            (previous_state == WAKE && new_state == SHUTDOWN) ||
            (previous_state == IDLE && new_state == TRACK)    ||
            (previous_state == IDLE && new_state == SHUTDOWN) ||
            (previous_state == TRACK && new_state == SHUTDOWN) ||
            (previous_state == SHUTDOWN && new_state == SLEEP);
        check(legal, $sformatf("transition %0d to %0d", previous_state, new_state));
        if (legal) begin
            transitions[previous_state][new_state]++;
            state_visits[new_state]++;
        end
        previous_state = new_state;
    end

    // ------------------------------------------------------------------
    // PRE after RDY, LAEN after DONE or the time-out
    // ------------------------------------------------------------------
    // RDY and DONE as they stood at the last three gated edges. A level
    // that acts at edge k was sampled at edge k - 2.
    realtime    wake_start;
    realtime    pre_rise;
    logic [2:0] rdy_at_edges, done_at_edges;
    logic       after_done, timed_out;

    always @(dut.state) if (int'(dut.state) == WAKE) begin
        wake_start = $realtime;
        pre_rise   = -1.0;
    end

    always @(posedge dut.gclk or negedge rst_n) begin
        if (!rst_n) begin
            rdy_at_edges  = '0;
            done_at_edges = '0;
        end else begin
            rdy_at_edges  = {rdy_at_edges[1:0], rdy};
            done_at_edges = {done_at_edges[1:0], done};
        end
    end

    always @(posedge pre) begin
        pre_rise = $realtime;
        #0.001;
        check(rdy_at_edges[2] === 1'b1, "PRE rose without RDY seen through its synchroniser");
    end

    always @(posedge laen) begin
        #0.001;
        after_done = done_at_edges[2] === 1'b1 && pre_rise >= 0.0 && pre_rise < $realtime - 0.001;
        timed_out  = $realtime - wake_start >= WAKE_TIMEOUT * PERIOD;
        check(after_done || timed_out, "LAEN rose before DONE and before the time-out");
    end

    // ------------------------------------------------------------------
    // One switch pair at a time
    // ------------------------------------------------------------------
    // Outputs are compared once settled, because the decode's default
    // assignments make zero-width events inside one time step.
    logic [1:0] pair_settled = 2'b00;
    logic       swen_settled = 1'b0;

    always @(sa or sb or swen) if (rst_n) begin
        #0.001;
        if ({sa, sb} !== pair_settled) begin
            if (swen === 1'b1 && swen_settled === 1'b1)
                check(^({sa, sb} ^ pair_settled) === 1'b1,
                      $sformatf("SA and SB changed together from %b to %b", pair_settled, {sa, sb}));
        end
        pair_settled = {sa, sb};
        swen_settled = swen;
    end

    // A level move comes a clock period after any other pair move.
    realtime last_pair_move = -1.0;
    realtime level_move     = -1.0;

    always @(dut.level) level_move = $realtime;

    realtime    move_time;
    logic [1:0] pair_before_move = 2'b00;

    always @(sa or sb) if (rst_n) begin
        move_time = $realtime;
        #0.001;
        if ({sa, sb} !== pair_before_move && swen === 1'b1) begin
            if (level_move == move_time && last_pair_move >= 0.0 && int'(dut.state) == TRACK) begin
                check(move_time - last_pair_move > PERIOD - 0.01,
                      $sformatf("level move %0.3f ns after the previous pair move", move_time - last_pair_move));
                if (move_time - last_pair_move < 2.0 * PERIOD) level_moves_after_glitch++;
            end
            last_pair_move = move_time;
        end
        pair_before_move = {sa, sb};
    end

    // ------------------------------------------------------------------
    // Pass-through level of every balance swap
    // ------------------------------------------------------------------
    realtime swap_start;
    logic    swap_level, swap_phase, swap_clean, swap_active = 1'b0;

    always @(posedge model.in_swap) begin
        swap_start  = $realtime;
        swap_level  = model.level;
        swap_phase  = model.dwell_phase;
        swap_clean  = 1'b1;
        swap_active = 1'b1;
    end

    always @(negedge clk or posedge clk or sa or sb) if (swap_active) begin
        #0.001;
        if (swap_active && int'(dut.state) == TRACK && $realtime > swap_start + 0.001)
            swap_clean &= sa === swap_level && sb === swap_level;
    end

    always @(negedge model.in_swap) begin
        swap_active = 1'b0;
        if (model.swap_periods == SWAP_CYCLES) begin
            check(swap_clean && $realtime - swap_start > SWAP_CYCLES * PERIOD - 0.01,
                  $sformatf("swap at level %b left the pass-through level", swap_level));
            if (swap_level) swaps_high++;
            else            swaps_low++;
        end
    end

    // ------------------------------------------------------------------
    // Nothing toggles while asleep
    // ------------------------------------------------------------------
    wire asleep = model.state == SLEEP && !model.gate_open;

    `include "ctrl_registers.svh"

    logic [127:0] asleep_registers;

    always @(posedge asleep) asleep_registers = registers();

    always @(posedge clk) if (rst_n && asleep) begin
        #0.001;
        if (asleep) begin
            check(dut.gclk === 1'b0 && registers() === asleep_registers,
                  "a flop toggled while asleep");
            sleep_checks++;
        end
    end

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------
    task automatic require(input logic reached, input string what);
        check(reached, {"not reached: ", what});
    endtask

    initial begin
        #(0.5) rst_n = 1'b0;
        #(2.8) rst_n = 1'b1;

        for (int burst_index = 0; burst_index < BURSTS; burst_index++) burst();
        repeat (20) @(posedge clk);

        require(state_visits[WAKE] > 0 && state_visits[IDLE] > 0 && state_visits[TRACK] > 0 &&
              state_visits[SHUTDOWN] > 0 && state_visits[SLEEP] > 0, "every state");
        require(transitions[WAKE][SHUTDOWN] > 0 && transitions[IDLE][SHUTDOWN] > 0 &&
              transitions[TRACK][SHUTDOWN] > 0, "every way into SHUTDOWN");
        require(swaps_low >= 5 && swaps_high >= 5, "balance swaps at both levels");
        require(en_toggles_wake > 0 && en_toggles_shutdown > 0, "EN toggling in WAKE and SHUTDOWN");
        require(timeouts > 0 && done_before_rdy > 0, "time-out and DONE before RDY");
        require(h_glitches > 10 && l_glitches > 10, "glitches on H and L");
        require(sleep_checks > 100, "clock held while asleep");

        $display("coverage: visits SLEEP %0d WAKE %0d IDLE %0d TRACK %0d SHUTDOWN %0d",
                 state_visits[SLEEP], state_visits[WAKE], state_visits[IDLE],
                 state_visits[TRACK], state_visits[SHUTDOWN]);
        $display("coverage: swaps at 0 %0d at VIN %0d, EN toggles in WAKE %0d in SHUTDOWN %0d",
                 swaps_low, swaps_high, en_toggles_wake, en_toggles_shutdown);
        $display("coverage: time-outs %0d, DONE before RDY %0d, H glitches %0d, L glitches %0d",
                 timeouts, done_before_rdy, h_glitches, l_glitches);
        $display("coverage: EN pulses asleep %0d, asleep edges %0d, close level moves %0d",
                 en_pulses_sleep, sleep_checks, level_moves_after_glitch);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // A hung stimulus is a failure, never a pass.
    initial begin
        #(BURSTS * 2000 * PERIOD);
        $display("FAIL: bench did not finish");
        $fatal(1);
    end

endmodule
