* ermtrack wake: settling from enable with CF at cfstart x VIN/2
* ======================================================================
* wake.spice    wake-up from sleep
* ======================================================================
.include $ROOT/spice/etm_top.spice
.include $ROOT/benches/board.spice

.param cfstart = 0

* ----------------------------------------------------------------------
* Supplies, clock, reset, enable
* ----------------------------------------------------------------------
vbat  vbat  0 {vdd}
v18   v18   0 {vdd_ctl}
* 50 MHz sine from a 50 ohm oscillator, so no breakpoint at every edge
vclk  clk_s 0 sin({vdd_ctl/2} {vdd_ctl/2} 50meg 0 0 -90)
rclk  clk_s clk_b 50
* RST_N falls at 2 ns, because the cosimulated flops clocked by H reset
* only on a falling edge of RST_N
vrst  rst_s 0 pwl(0 {vdd_ctl} 2n {vdd_ctl} 3n 0 20n 0 21n {vdd_ctl})
rrst  rst_s rst_b 50
ven   en_s  0 pwl(0 0 200n 0 201n {vdd_ctl})
ren   en_s  en_b 50

* ----------------------------------------------------------------------
* DC envelope, modulator and load
* ----------------------------------------------------------------------
venv  env 0 {vset}
renv  env venv_b 50
xb    vbat v18 venv_b vout_b en_b clk_b rst_b ready_b etm_board
rload vout_b 0 50
cload vout_b 0 100p

.ic v(xb.cfp_b)={cfstart*vdd/2} v(xb.cfn_b)=0

* ngspice tightens trtol to 1 when XSPICE devices are in the circuit.
* Its default of 7 halves the CPU time (doc/signoff_time.rst, section 2).
.options xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(env) v(en_s) v(vout_b) v(xb.cfp_b) v(xb.cf_bottom) v(xb.vin)
tran 0.5n 3.2u 0 1n
wrdata wake.dat v(env) v(en_s) v(vout_b) v(xb.cfp_b) v(xb.cf_bottom) v(xb.vin)
rusage all
.endc
.end
