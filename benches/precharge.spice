* ermtrack precharge: fcpre alone, CF from cfstart x VIN/2 to DONE
* ======================================================================
* precharge.spice    flying-capacitor precharge on its own
* ======================================================================
.include $ROOT/benches/board.spice

.param cfstart = 0
.param tbias   = 20n
.param tpre    = 420n

* ----------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------
vbat    vbat    0       {vdd}
cb_vin  vbat    cb_vin_n 1u
rb_vin  cb_vin_n 0      10m
lp_vin  vbat    p_vin   {lpin}
rp_vin  p_vin   vin     {rpin}
v18     v18     0       {vdd_ctl}
lp_v18  v18     p_v18   {lpin}
rp_v18  p_v18   vdd18   {rpin}
cpad_18 vdd18   0       1p

* ----------------------------------------------------------------------
* Controller outputs
* ----------------------------------------------------------------------
* 100 ps edges behind a buffer's 400 ohm, as in the controller's bridges
vbiasen biasen_s 0 pwl(0 0 {tbias} 0 {tbias+100p} {vdd_ctl})
rbiasen biasen_s biasen 400
vpre    pre_s    0 pwl(0 0 {tpre} 0 {tpre+100p} {vdd_ctl})
rpre    pre_s    pre    400

xls_pre  pre    vdd18 vin 0 pre_h  pre_hb  lshift
xls_bias biasen vdd18 vin 0 bias_h bias_hb lshift

* ----------------------------------------------------------------------
* Bias and its other loads
* ----------------------------------------------------------------------
xbias vin 0 vdd18 bias_h bias_hb rdy ibla ibhc ibfc bias
xdla  ibla ibla 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdhc  ibhc ibhc 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cin_rdy rdy 0 10f

* ----------------------------------------------------------------------
* Precharge under test
* ----------------------------------------------------------------------
xdut vin 0 vdd18 cfp cfn bias_h bias_hb pre_h pre_hb ibfc done b bhi blo fcpre
cin_done done 0 10f
cin_b    b    0 10f
cin_bhi  bhi  0 10f
cin_blo  blo  0 10f

* ----------------------------------------------------------------------
* Power stage held open, as by its drivers during the precharge
* ----------------------------------------------------------------------
xstage vin 0 cfp cfn lx vin vin 0 0 0 pstage
lp_lx  lx_b  p_lx  {lpin}
rp_lx  p_lx  lx    {rpin}
lout   lx_b  lout_n {lnom*lscale}
rout   lout_n vout_b {ldcr}
rload  vout_b 0 50
cload  vout_b 0 100p

* ----------------------------------------------------------------------
* Flying capacitor and its pins
* ----------------------------------------------------------------------
lp_cfp cfp_b p_cfp {lpin}
rp_cfp p_cfp cfp   {rpin}
lp_cfn cfn_b p_cfn {lpin}
rp_cfn p_cfn cfn   {rpin}
cfly   cfp_b cf_bottom {cfnom*cfscale}
rfly   cf_bottom cf_esl {cfesr}
lfly   cf_esl cfn_b {cfesl}

.ic v(cfp_b)={cfstart*vdd/2} v(cfp)={cfstart*vdd/2} v(cfn_b)=0 v(cfn)=0

* ----------------------------------------------------------------------
* DONE time and CF error at the end of the record
* ----------------------------------------------------------------------
* CF is read at the end of the record, well after DONE, so the ESL ringing has
* died out. cf_error_pct is the magnitude and cf_error_signed_pct the signed
* error.
.control
set num_threads=1
save v(cfp_b) v(cf_bottom) v(done) v(pre_s) v(vbat) v(v18)
tran 0.5n 2.6u 0 2n
let logic_mid = v(v18)[0] / 2
meas tran tpre_edge when v(pre_s)=$&logic_mid rise=1
meas tran tdone when v(done)=$&logic_mid rise=1
let done_us = (tdone - tpre_edge) * 1e6
let vcf = v(cfp_b) - v(cf_bottom)
let half = v(vbat)[0] / 2
let cf_error_signed_pct = (vcf[length(vcf) - 1] - half) / half * 100
let cf_error_pct = abs(cf_error_signed_pct)
echo "done_us = $&done_us"
echo "cf_error_pct = $&cf_error_pct"
echo "cf_error_signed_pct = $&cf_error_signed_pct"
.endc
.end
