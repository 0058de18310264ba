* ======================================================================
* etm_top_cells.spice    modulator with the controller as kit cells
* ======================================================================
* The controller is the Yosys netlist of rtl/etm_ctrl.sv on
* sky130_fd_sc_hd cells, written by make into build/syn/etm_ctrl_cells.spice
* with the cells at transistor level. Its inputs are the comparators'
* outputs themselves, and it draws its own supply current from VDD18.

.include $ROOT/spice/etm_core.spice
.include $ROOT/build/syn/etm_ctrl_cells.spice

.subckt etm_top VIN VDD18 VSS VENV VOUT LX CFP CFN EN CLK RST_N READY

xcore VIN VSS VDD18 VENV VOUT LX CFP CFN
+ SA SB SWEN PRE LAEN BIASEN H L B BHI BLO DONE RDY etm_core

xctrl B CLK RST_N EN RDY DONE H L BHI BLO SA SB SWEN PRE LAEN BIASEN READY
+ VDD18 VSS etm_ctrl_cells

.ends etm_top
