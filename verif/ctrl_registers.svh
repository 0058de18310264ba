// ======================================================================
// ctrl_registers.svh    every register of the controller, concatenated
// ======================================================================
// Included inside a bench module whose controller instance is dut. A
// register added to rtl/etm_ctrl.sv must be added here.
function automatic logic [127:0] registers();
    return {dut.state, dut.count, dut.precharging, dut.awake, dut.from_top,
            dut.en_sync, dut.rdy_sync, dut.done_sync, dut.h_sync, dut.b_sync,
            dut.bhi_sync, dut.blo_sync, dut.level, dut.level_q, dut.h_q,
            dut.h_rise_toggle, dut.h_fall_toggle, dut.h_toggles_q,
            dut.middle_q, dut.phase_held, dut.swapping, dut.swap_count};
endfunction
