// ======================================================================
// ctrl_reset.sv    unknown outputs of the controller after reset
// ======================================================================
`timescale 1ns / 1ps

module ctrl_reset;

    localparam real PERIOD = 20.0;
    localparam int  OUTPUTS = 7;

    logic clk = 1'b0;
    logic rst_n;
    logic en, rdy, done, h, l, b, bhi, blo;
    logic sa, sb, swen, pre, laen, biasen, ready;

    etm_ctrl dut (
        .clk, .rst_n, .en, .rdy, .done, .h, .l, .b, .bhi, .blo,
        .sa, .sb, .swen, .pre, .laen, .biasen, .ready
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Samples of every output
    // ------------------------------------------------------------------
    logic                checking = 1'b0;
    logic [OUTPUTS-1:0]  unknown  = '0;
    int                  samples  = 0;
    wire  [OUTPUTS-1:0]  outputs  = {sa, sb, swen, pre, laen, biasen, ready};

    task automatic sample();
        if (checking) begin
            samples++;
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
                    unknown[bit_index] = 1'b1;
                    $display("FAIL %0.3f ns: output %0d unknown", $realtime, OUTPUTS - 1 - bit_index);
                end
        end
    endtask

    // An unknown register counts as an unknown output too, because the
    // decode's default branch shows an unknown state as zeros in Icarus.
    `include "ctrl_registers.svh"

    int unknown_registers = 0;

    always @(posedge clk) if (checking) begin
        #0.001;
        if ($isunknown(registers()) && unknown_registers == 0) begin
            unknown_registers = 1;
            $display("FAIL %0.3f ns: registers %b", $realtime, registers());
        end
    end

    always @(posedge clk or negedge clk) #0.001 sample();
    always @(outputs or en or h or l or b or rdy or done or bhi or blo) #0.001 sample();

    // ------------------------------------------------------------------
    // Power-up, reset and one burst
    // ------------------------------------------------------------------
    task automatic at_phase(input int count, input real offset);
        repeat (count) @(posedge clk);
        #(offset);
    endtask

    initial begin
        // every input unknown until reset is asserted
        #(3.1) rst_n = 1'b0;
        #(1.0) checking = 1'b1;
        at_phase(3, 4.3);
        {en, rdy, done, h, l, b, bhi, blo} = '0;
        at_phase(2, 7.7);
        rst_n = 1'b1;

        // wake, track and a reset in the middle of tracking
        at_phase(4, 2.9);
        en = 1'b1;
        at_phase(6, 11.3);
        rdy = 1'b1;
        at_phase(8, 5.1);
        done = 1'b1;
        at_phase(8, 13.7);
        h = 1'b1;
        repeat (40) begin
            at_phase(3, 6.1);
            h = ~h;
            at_phase(1, 3.3);
            l = ~l;
            b = ~b;
        end
        rst_n = 1'b0;
        at_phase(2, 9.9);
        rst_n = 1'b1;
        at_phase(10, 1.7);
        en = 1'b0;
        at_phase(120, 0.5);

        if (samples < 100) $display("FAIL: only %0d samples", samples);
        $display("unknown_outputs = %0d",
                 samples < 100 ? OUTPUTS : $countones(unknown) + unknown_registers);
        $finish;
    end

endmodule
