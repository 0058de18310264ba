# ======================================================================
# etm_ctrl.tcl    controller onto sky130_fd_sc_hd cells, typical corner
# ======================================================================
yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
yosys read_slang -D OPENROAD_CLKGATE rtl/etm_ctrl.sv syn/openroad_clkgate_hd.v --top etm_ctrl
hierarchy -top etm_ctrl

synth -top etm_ctrl -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr $::env(NETLIST)
