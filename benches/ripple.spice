* ermtrack ripple: output ripple at a DC envelope
* ======================================================================
* ripple.spice    output ripple at vset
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
ven   en_s  0 pwl(0 0 100n 0 101n {vdd_ctl})
ren   en_s  en_b 50

* ----------------------------------------------------------------------
* DC envelope, modulator and load
* ----------------------------------------------------------------------
venv  env 0 {vset}
renv  env venv_b 50
xb    vbat v18 venv_b vout_b en_b clk_b rst_b ready_b etm_board
rload vout_b 0 50
cload vout_b 0 100p

* CF starts balanced so the run is spent on the steady state
.ic v(xb.cfp_b)={vdd/2} v(xb.cfn_b)=0

* ----------------------------------------------------------------------
* Inductor preset to the load current
* ----------------------------------------------------------------------
* The load current circulates through the inductor alone from the
* operating point and passes to the load at 0.9 us, just after the stage
* first switches at the slowest corner (0.83 us at ss_cold), so the
* record starts near steady switching. Without it the stage holds VIN
* for up to 4 us at 2.4 V while the inductor ramps up from zero. A
* hand-over sensed from LX cost the run twice the CPU time.
ipreset xb.lout_n xb.lx_b pwl(0 {vset/50} 0.9u {vset/50} 0.905u 0)

* ngspice tightens trtol to 1 when XSPICE devices are in the circuit.
* Its default of 7 halves the CPU time (doc/signoff_time.rst, section 2).
.options xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(env) v(vout_b) v(xb.cfp_b) v(xb.cf_bottom) v(vbat) v(xb.lx_b)
tran 0.5n 9u 0 1n
wrdata ripple.dat v(env) v(vout_b) v(xb.cfp_b) v(xb.cf_bottom) v(vbat) v(xb.lx_b)
rusage all
.endc
.end
