// ======================================================================
// openroad_clkgate_hd.v    clock gate as the sky130_fd_sc_hd cell
// ======================================================================
module OPENROAD_CLKGATE (
    input  CK,
    input  E,
    output GCK
);

    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK (CK),
        .GATE(E),
        .GCLK(GCK)
    );

endmodule
