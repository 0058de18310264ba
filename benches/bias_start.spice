* ermtrack bias_start: bias settling after enable and after a slow supply ramp
* ======================================================================
* bias_start.spice    bias start-up
* ======================================================================

* ----------------------------------------------------------------------
* Input branches that the bias feeds, sized as in the cells
* ----------------------------------------------------------------------
* la: enable switch, NB diode and every device on NB
.subckt la_input IB EN ENB VIN VSS
XMEN   IB  EN  NB  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4    nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
XMB0   NB  NB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2   W=16   nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XMOFF1 NB  ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1    nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMB1   VIN NB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2   W=16   nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
XMB3   VIN NB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=4    nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
XM5    VIN NB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2   W=368  nf=16 ad=53.36 as=60.03 pd=372.64 ps=419.22
XM6    VIN NB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2   W=368  nf=16 ad=53.36 as=60.03 pd=372.64 ps=419.22
XMB5   VIN NB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2   W=38.8 nf=4  ad=5.626 as=8.439 pd=39.96  ps=59.94
.ends la_input

* hcomp: IB diode and its nine mirrors
.subckt hcomp_input IB ENB VIN VSS
XMNB   IB  IB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMNBX  IB  ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMPBN  VIN IB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMAT   VIN IB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMA6   VIN IB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMCT   VIN IB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMC6   VIN IB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMDT   VIN IB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMD6   VIN IB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMCTB  VIN IB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMDTB  VIN IB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
.ends hcomp_input

* fcpre: IB diode and its two mirrors
.subckt fcpre_input IB ENB VIN VSS
XMNB    IB  IB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMNBOFF IB  ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1  nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMNB1   VIN IB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=4  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMNCSK  VIN IB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1   W=32 nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9
.ends fcpre_input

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

* The amplifier and comparators are enabled with the bias, so every load is present from the start
xbias vin 0 v18 en enb rdy ibla ibhc ibfc bias
vmla  ibla la_in 0
xla   la_in en enb vin 0 la_input
xhc   ibhc  enb vin 0 hcomp_input
xfc   ibfc  enb vin 0 fcpre_input

* ----------------------------------------------------------------------
* 100 us supply ramp with EN tied to VIN
* ----------------------------------------------------------------------
vramp ramp 0 pwl(0 0 100u {vdd})
lrpin ramp r_vin 0.5n
rrpin r_vin rvin 50m
v18r  v18r 0 {vdd_ctl}
xrbias rvin 0 v18r rvin 0 rrdy rbla rbhc rbfc bias
vmrla rbla rla_in 0
xrla  rla_in rvin 0 rvin 0 la_input
xrhc  rbhc   0 rvin 0 hcomp_input
xrfc  rbfc   0 rvin 0 fcpre_input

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
