* ermtrack track: wake-up at 1.5 V, then the 5 MHz envelope
* ======================================================================
* track.spice    whole modulator on the envelope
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
* Envelope through 50 ohm
* ----------------------------------------------------------------------
* The sine starts at 1.6 us, once the output has woken at its mean.
venv_dc env_dc 0 1.5
venv_ac env env_dc sin(0 0.9 5meg 1.6u)
renv    env venv_b 50

* ----------------------------------------------------------------------
* Modulator and load
* ----------------------------------------------------------------------
xb    vbat v18 venv_b vout_b en_b clk_b rst_b ready_b etm_board
rload vout_b 0 50
cload vout_b 0 100p

.ic v(xb.cfp_b)=0 v(xb.cfn_b)=0

* ngspice tightens trtol to 1 when XSPICE devices are in the circuit.
* Its default of 7 halves the CPU time (doc/signoff_time.rst, section 2).
.options xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(env) v(vout_b) v(xb.cfp_b) v(xb.cf_bottom) v(xb.lout_n) v(xb.vin) v(vbat) v(v18) i(vbat) i(v18)
tran 0.5n 3.45u 0 1n
let end_us = time[length(time) - 1] * 1e6
echo "end_us = $&end_us"

* Stored-energy and current-sense values as constant columns
let cf_farad = @c.xb.cfly[capacitance] + 0*time
let l_henry = @l.xb.lout[inductance] + 0*time
let cload_farad = @cload[capacitance] + 0*time
let dcr_ohm = @r.xb.rout[resistance] + 0*time
wrdata track.dat v(env) v(vout_b) v(xb.cfp_b) v(xb.cf_bottom) v(xb.lout_n) v(xb.vin) v(vbat) v(v18) i(vbat) i(v18) cf_farad l_henry cload_farad dcr_ohm
rusage all
.endc
.end
