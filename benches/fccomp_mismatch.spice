fcpre balance comparator trip points and delay
* ======================================================================
* fccomp_mismatch.spice    balance comparator trip points and delay
* ======================================================================

.param lpin   = 0.5n
.param rpin   = 50m
.param cfbase = 0

* CF steps and ramps in fractions of VIN/2
.param span   = 0.07
.param tslow  = 3u
.param slew   = 1e6
.param half   = {vdd/2}
.param vlow   = {half*(1-span)}
.param vhigh  = {half*(1+span)}
.param tfast  = {2*span*half/slew}
.param t1     = 1u
.param t2     = {t1+tslow}
.param t3     = {t2+0.2u}
.param t4     = {t3+tslow}
.param t5     = {t4+0.3u}
.param t6     = {t5+tfast}
.param t7     = {t6+0.3u}
.param t8     = {t7+tfast}

* ----------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------
VSUP   board  0      {vdd}
CBRD   board  0      1u
LPIN   board  vinpin {lpin}
RPIN   vinpin VIN    {rpin}
VCTL   VDD18  0      {vdd_ctl}

REN    VIN    EN     1k
RENB   ENB    0      1k
RPRE   PRE    0      1k
RPREB  VIN    PREB   1k

* ----------------------------------------------------------------------
* Bias and its other loads
* ----------------------------------------------------------------------
xbias  VIN 0 VDD18 EN ENB RDY IBLA IBHC IBFC bias
XDLA   IBLA IBLA 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDHC   IBHC IBHC 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
CRDY   RDY    0      10f

* ----------------------------------------------------------------------
* Precharge block with its bridge and comparators, PRE held low
* ----------------------------------------------------------------------
* Ammeters on the bias input and the block's own supply pin
VMIB   IBFC   IBDUT  0
VMVIN  VIN    VINDUT 0
xdut   VINDUT 0 VDD18 CFP CFN EN ENB PRE PREB IBDUT DONE B BHI BLO fcpre
CDONE  DONE   0      10f
CB     B      0      10f
CBHI   BHI    0      10f
CBLO   BLO    0      10f

* ----------------------------------------------------------------------
* CF drive: slow ramps for the trip points, then 1 V/us ramps for delay
* ----------------------------------------------------------------------
VCFN   cfn_s  0      {cfbase*half}
VCFP   cfp_s  cfn_s  pwl(0 {vlow} {t1} {vlow} {t2} {vhigh} {t3} {vhigh} {t4} {vlow}
+                        {t5} {vlow} {t6} {vhigh} {t7} {vhigh} {t8} {vlow})
RCFP   cfp_s  cfp_p  1
LCFP   cfp_p  cfp_q  {lpin}
RPCFP  cfp_q  CFP    {rpin}
RCFN   cfn_s  cfn_p  1
LCFN   cfn_p  cfn_q  {lpin}
RPCFN  cfn_q  CFN    {rpin}

* ----------------------------------------------------------------------
* Trip points in % of VIN/2, delays from the same sample's trip point
* ----------------------------------------------------------------------
* BLO rises as CF falls. Each delay is taken on the fast ramp from the
* instant CF passes the level at which the slow ramp tripped. The td of
* each measure skips the start-up, where outputs settle at either level,
* and must follow t1 and t5.
.control
set num_threads=1
save v(cfp) v(cfn) v(b) v(bhi) v(blo) v(vdd18) v(board) i(vmib) i(vmvin)
+ v(xdut.pt_p055) v(xdut.nt_p055)
tran 1n 9u 0 4n
let logic_mid = v(vdd18)[0] / 2
let half = v(board)[0] / 2
let vcf = v(cfp) - v(cfn)

meas tran ib_a avg i(vmib) from=0.9u to=1u
meas tran ivin_a avg i(vmvin) from=0.9u to=1u
meas tran vcf_bridge find vcf when v(xdut.pt_p055)=v(xdut.nt_p055) cross=1 td=0.9u
meas tran vcf_b_rise find vcf when v(b)=$&logic_mid rise=1 td=0.9u
meas tran vcf_b_fall find vcf when v(b)=$&logic_mid fall=1 td=0.9u
meas tran vcf_bhi_rise find vcf when v(bhi)=$&logic_mid rise=1 td=0.9u
meas tran vcf_bhi_fall find vcf when v(bhi)=$&logic_mid fall=1 td=0.9u
meas tran vcf_blo_rise find vcf when v(blo)=$&logic_mid rise=1 td=0.9u
meas tran vcf_blo_fall find vcf when v(blo)=$&logic_mid fall=1 td=0.9u

meas tran tb_out when v(b)=$&logic_mid rise=1 td=7.4u
meas tran tb_in when vcf=$&vcf_b_rise rise=1 td=7.4u
meas tran tbf_out when v(b)=$&logic_mid fall=1 td=7.4u
meas tran tbf_in when vcf=$&vcf_b_fall fall=1 td=7.4u
meas tran thi_out when v(bhi)=$&logic_mid rise=1 td=7.4u
meas tran thi_in when vcf=$&vcf_bhi_rise rise=1 td=7.4u
meas tran tlo_out when v(blo)=$&logic_mid rise=1 td=7.4u
meas tran tlo_in when vcf=$&vcf_blo_rise fall=1 td=7.4u

let ib_ua = ib_a * 1e6
let ivin_ua = ivin_a * 1e6
let bridge_pct = (vcf_bridge - half) / half * 100
let b_rise_pct = (vcf_b_rise - half) / half * 100
let b_fall_pct = (vcf_b_fall - half) / half * 100
let bhi_rise_pct = (vcf_bhi_rise - half) / half * 100
let bhi_fall_pct = (vcf_bhi_fall - half) / half * 100
let blo_rise_pct = (vcf_blo_rise - half) / half * 100
let blo_fall_pct = (vcf_blo_fall - half) / half * 100
let b_delay_ns = (tb_out - tb_in) * 1e9
let b_fall_delay_ns = (tbf_out - tbf_in) * 1e9
let bhi_delay_ns = (thi_out - thi_in) * 1e9
let blo_delay_ns = (tlo_out - tlo_in) * 1e9
echo "ib_ua = $&ib_ua"
echo "ivin_ua = $&ivin_ua"
echo "bridge_pct = $&bridge_pct"
echo "b_rise_pct = $&b_rise_pct"
echo "b_fall_pct = $&b_fall_pct"
echo "bhi_rise_pct = $&bhi_rise_pct"
echo "bhi_fall_pct = $&bhi_fall_pct"
echo "blo_rise_pct = $&blo_rise_pct"
echo "blo_fall_pct = $&blo_fall_pct"
echo "b_delay_ns = $&b_delay_ns"
echo "b_fall_delay_ns = $&b_fall_delay_ns"
echo "bhi_delay_ns = $&bhi_delay_ns"
echo "blo_delay_ns = $&blo_delay_ns"
.endc
.end
