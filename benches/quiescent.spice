* ermtrack quiescent: supply current at 1.0 V, unloaded, switcher idle
* ======================================================================
* quiescent.spice    quiescent current from a wake at enable
* ======================================================================
.include $ROOT/spice/etm_top.spice
.include $ROOT/benches/board.spice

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
* 1.0 V envelope, 100 pF only
* ----------------------------------------------------------------------
venv  env 0 1.0
renv  env venv_b 50
xb    vbat v18 venv_b vout_b en_b clk_b rst_b ready_b etm_board
cload vout_b 0 100p

* No .ic on CF: the precharge runs from the sleep operating point, as at
* every wake, and it picks the phase of the idle cycle's VIN/2 dwell.

* ngspice tightens trtol to 1 when XSPICE devices are in the circuit.
* Its default of 7 halves the CPU time (doc/signoff_time.rst, section 2).
.options xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xb.lx_b) v(xb.cfp_b) v(xb.cf_bottom) v(vbat) v(v18) i(vbat) i(v18) v(ready_b)
tran 0.5n 8u 0 1n
let cf_farad = @c.xb.cfly[capacitance] + 0*time
wrdata quiescent.dat v(xb.lx_b) v(xb.cfp_b) v(xb.cf_bottom) v(vbat) v(v18) i(vbat) i(v18) v(ready_b) cf_farad
rusage all
.endc
.end
