* ======================================================================
* etm_top.spice    modulator with its cosimulated controller
* ======================================================================
* The controller is rtl/etm_ctrl.sv, compiled by make into
* build/rtl/etm_ctrl.vvp and run by d_cosim in Icarus.

.include $ROOT/spice/etm_core.spice

.subckt etm_top VIN VDD18 VSS VENV VOUT LX CFP CFN EN CLK RST_N READY

xcore VIN VSS VDD18 VENV VOUT LX CFP CFN
+ SA SB SWEN PRE LAEN BIASEN H L B BHI BLO DONE RDY etm_core

* ----------------------------------------------------------------------
* Controller inputs
* ----------------------------------------------------------------------
* Input pins of the controller's cells
cin_clk  CLK   VSS 5f
cin_rst  RST_N VSS 5f
cin_en   EN    VSS 5f
cin_rdy  RDY   VSS 10f
cin_done DONE  VSS 10f
cin_h    H     VSS 10f
cin_l    L     VSS 10f
cin_b    B     VSS 10f
cin_bhi  BHI   VSS 10f
cin_blo  BLO   VSS 10f

aadc [CLK RST_N EN RDY DONE H L B BHI BLO]
+ [d_clk d_rst_n d_en d_rdy d_done d_h d_l d_b d_bhi d_blo] ctrl_in
* One threshold at half the supply, as a CMOS input has. Between two
* thresholds the bridge gives an unknown state, and a clock that passes
* from 0 through x to 1 gives the controller two rising edges.
.model ctrl_in adc_bridge(in_low={0.5*vdd_ctl} in_high={0.5*vdd_ctl}
+ rise_delay=10p fall_delay=10p)

* ----------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------
actrl [d_clk d_rst_n d_en d_rdy d_done d_h d_l d_b d_bhi d_blo]
+ [d_sa d_sb d_swen d_pre d_laen d_biasen d_ready] etm_ctrl
.model etm_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/etm_ctrl.vvp"]

* ----------------------------------------------------------------------
* Controller outputs
* ----------------------------------------------------------------------
* 100 ps edges and the output resistance of a sky130_fd_sc_hd__buf_2
adac [d_sa d_sb d_swen d_pre d_laen d_biasen d_ready]
+ [o_sa o_sb o_swen o_pre o_laen o_biasen o_ready] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd_ctl} t_rise=100p t_fall=100p)

rout_sa     o_sa     SA     400
rout_sb     o_sb     SB     400
rout_swen   o_swen   SWEN   400
rout_pre    o_pre    PRE    400
rout_laen   o_laen   LAEN   400
rout_biasen o_biasen BIASEN 400
rout_ready  o_ready  READY  400

.ends etm_top
