* ermtrack sleep: power-down current from power-on and after a burst
* ======================================================================
* sleep.spice    power-down current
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

* Asleep from power-on to 1 us, then a burst of about 1.8 us that ends in
* SHUTDOWN (2 us) and SLEEP from about 4.9 us
ven   en_s  0 pwl(0 0 1u 0 1.001u {vdd_ctl} 2.8u {vdd_ctl} 2.801u 0)
ren   en_s  en_b 50

venv  env 0 1.5
renv  env venv_b 50
xb    vbat v18 venv_b vout_b en_b clk_b rst_b ready_b etm_board
rload vout_b 0 50
cload vout_b 0 100p

.ic v(xb.cfp_b)={vdd/2} v(xb.cfn_b)=0

* No xtrtol here: tens of nA over 0.4 us is a charge at the scale of the
* truncation-error tolerance, and trtol = 7 read five times the current.

.control
set num_threads=1
save i(vbat) i(v18) v(ready_b)
tran 1n 7.8u 0 5n
meas tran ready_max max v(ready_b) from=1u to=2.8u
meas tran ibat0 avg i(vbat) from=0.6u to=1u
meas tran i180  avg i(v18)  from=0.6u to=1u
meas tran ibat1 avg i(vbat) from=6.3u to=7.8u
meas tran i181  avg i(v18)  from=6.3u to=7.8u
let ipd_start_ua = -(ibat0 + i180) * 1e6
let ipd_burst_ua = -(ibat1 + i181) * 1e6
let ipd_ua = ipd_start_ua
if ipd_burst_ua > ipd_ua
  let ipd_ua = ipd_burst_ua
end
echo "ipd_start_ua = $&ipd_start_ua"
echo "ipd_burst_ua = $&ipd_burst_ua"
echo "ipd_ua = $&ipd_ua"
echo "burst_ready_v = $&ready_max"
rusage all
.endc
.end
