* ermtrack bias_start: bias settling after enable and after a slow supply ramp
* ======================================================================
* bias_start.spice    bias start-up
* ======================================================================

* ----------------------------------------------------------------------
* Enable edge at a steady supply
* ----------------------------------------------------------------------
vbat  vbat 0 {vdd}
lpin  vbat p_vin 0.5n
rpin  p_vin vin 50m
cbrd  vbat cbrd_n 1u
rbrd  cbrd_n 0 10m
v18   v18 0 {vdd_ctl}
ven   en_s  0 pwl(0 0 100n 0 101n {vdd})
ren   en_s  en 1k
venb  enb_s 0 pwl(0 {vdd} 100n {vdd} 101n 0)
renb  enb_s enb 1k

xbias vin 0 v18 en enb rdy ibla ibhc ibfc bias
vmla  ibla la_in 0
xla   la_in la_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhc   ibhc  ibhc  0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfc   ibfc  ibfc  0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------
* 100 us supply ramp with EN tied to VIN
* ----------------------------------------------------------------------
vramp ramp 0 pwl(0 0 100u {vdd})
lrpin ramp r_vin 0.5n
rrpin r_vin rvin 50m
v18r  v18r 0 {vdd_ctl}
xrbias rvin 0 v18r rvin 0 rrdy rbla rbhc rbfc bias
vmrla rbla rla_in 0
xrla  rla_in rla_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrhc  rbhc   rbhc   0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrfc  rbfc   rbfc   0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
option method=gear
save i(vmla) i(vmrla) v(rdy)
tran 0.5n 2u
meas tran ifinal avg i(vmla) from=1.5u to=2u
let band = abs(i(vmla) - ifinal) / ifinal
meas tran tlast when band=0.02 cross=last
meas tran tready when v(rdy)=0.8 rise=1
let settle_us = (tlast - 100.5e-9) * 1e6
let ready_us = (tready - 100.5e-9) * 1e6
let ibias_ua = ifinal * 1e6
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "ibias_ua = $&ibias_ua"

tran 50n 110u
meas tran iramp avg i(vmrla) from=105u to=110u
let ramp_error_pct = abs(iramp - tran1.ifinal) / tran1.ifinal * 100
echo "ramp_error_pct = $&ramp_error_pct"
.endc
.end
