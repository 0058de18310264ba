* ermtrack sleep: power-down current with EN low
* ======================================================================
* sleep.spice    power-down current
* ======================================================================
.include $ROOT/benches/board.spice

* ----------------------------------------------------------------------
* Supplies, clock, reset; EN held low
* ----------------------------------------------------------------------
vbat  vbat  0 {vdd}
v18   v18   0 {vdd_ctl}
* 50 MHz sine from a 50 ohm oscillator, so no breakpoint at every edge
vclk  clk_s 0 sin({vdd_ctl/2} {vdd_ctl/2} 50meg 0 0 -90)
rclk  clk_s clk_b 50
vrst  rst_s 0 pwl(0 0 20n 0 21n {vdd_ctl})
rrst  rst_s rst_b 50
ven   en_s  0 0
ren   en_s  en_b 50

venv  env 0 1.5
renv  env venv_b 50
xb    vbat v18 venv_b vout_b en_b clk_b rst_b ready_b etm_board
rload vout_b 0 50
cload vout_b 0 100p

.ic v(xb.cfp_b)={vdd/2} v(xb.cfn_b)=0

.control
set num_threads=1
save i(vbat) i(v18)
tran 1n 2u 0 5n
meas tran ibat avg i(vbat) from=1.5u to=2u
meas tran i18  avg i(v18)  from=1.5u to=2u
let ipd_ua = -(ibat + i18) * 1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
