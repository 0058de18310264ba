gdrv dead time of both drivers on the power stage
* ==================================================================
* gdrv_dead.spice   dead time at both edges, both switch pairs
* ==================================================================
* Both drivers switch together into the stage's gates, as pair A
* (Q1, Q4) and pair B (Q2, Q3). A switch counts as on while its gate
* is more than 1 V from its off rail, which is near the threshold of
* the 5 V devices. The dead time is the interval in which neither
* switch of a pair is on. Q1 is a PMOS alone, so pair A is timed on G1
* and driver A's GHN output is left open, as in the modulator.

.include $ROOT/build/layout/pstage_merged.spice

* ------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------
VSUP   sup   0     {vdd}
RSUP   sup   VIN   50m
VINP   insrc 0     pulse(0 {vdd} 20n 0.3n 0.3n 100n 200n)
RIN    insrc IN    200
VEN    ensrc 0     {vdd}
REN    ensrc EN    1k

* ------------------------------------------------------------------
* Drivers and stage
* ------------------------------------------------------------------
xdrv_a IN EN VIN 0 G1  GA_SPARE G4 gdrv
xdrv_b IN EN VIN 0 G2P G2N      G3 gdrv
xstage VIN 0 CFP CFN LX G1 G2P G2N G3 G4 pstage

* CF's plates and the switch node held through 50 ohm
VCP    cpsrc 0     {vdd}
RCP    cpsrc CFP   50
VCN    cnsrc 0     {vdd/2}
RCN    cnsrc CFN   50
VLX    lxsrc 0     {vdd*0.75}
RLX    lxsrc LX    50

* ------------------------------------------------------------------
* Dead times
* ------------------------------------------------------------------
* Pair B's high side is on from the first of its two gates and off
* from the last, so min and max are taken as (a + b -+ |a - b|) / 2.
.control
set num_threads=1
save v(G1) v(G4) v(G2P) v(G2N) v(G3)
save v(VIN)
tran 20p 230n
let von = 1.0
let vop = v(VIN)[0] - 1.0
meas tran a_lo_off when v(G4)=$&von fall=1
meas tran a_hi_on  when v(G1)=$&vop fall=1
meas tran a_hi_off when v(G1)=$&vop rise=1
meas tran a_lo_on  when v(G4)=$&von rise=1 td=100n
meas tran b_lo_off when v(G3)=$&von fall=1
meas tran b_hi_on  when v(G2P)=$&vop fall=1
meas tran b_hn_on  when v(G2N)=$&von rise=1
meas tran b_hi_off when v(G2P)=$&vop rise=1
meas tran b_hn_off when v(G2N)=$&von fall=1
meas tran b_lo_on  when v(G3)=$&von rise=1 td=100n
let a_rise = 1e9 * (a_hi_on - a_lo_off)
let a_fall = 1e9 * (a_lo_on - a_hi_off)
let b_rise = 1e9 * ((b_hi_on + b_hn_on - abs(b_hi_on - b_hn_on)) / 2 - b_lo_off)
let b_fall = 1e9 * (b_lo_on - (b_hi_off + b_hn_off + abs(b_hi_off - b_hn_off)) / 2)
echo "dead_ns = $&a_rise"
echo "dead_ns = $&a_fall"
echo "dead_ns = $&b_rise"
echo "dead_ns = $&b_fall"
.endc
.end
