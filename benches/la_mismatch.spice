la quiescent current and offset
* ==================================================================
* la_mismatch.spice   la idle current and offset at 1.0 V
* ==================================================================

.param lpin  = 0.5n
.param rpin  = 50m
.param venv  = 1.0

* ------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------
VSUP   board  0      {vdd}
CBRD   board  0      1u
LPIN   board  vinpin {lpin}
RPIN   vinpin VIN    {rpin}
VCTL   VDD18  0      {vdd_ctl}

REN    VIN    EN     1k
RENB   ENB    0      1k
RBEN   VIN    BEN    1k
RBENB  BENB   0      1k

* ------------------------------------------------------------------
* Bias, with the precharge's input diode
* ------------------------------------------------------------------
xbias  VIN 0 VDD18 BEN BENB RDY IBLA IBHC IBFC bias
XDFC   IBFC IBFC 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------
* Amplifier, current sense and comparators
* ------------------------------------------------------------------
VSET   venvsrc 0     {venv}
RENV   venvsrc VENV  50

* Ammeter on the amplifier's own supply pin
VMLA   VIN    VINLA  0
xla    VINLA 0 VENV VOUT VOUT EN ENB IBLA GP GN la
xsns   VIN 0 GP GN ISNS isense
xhc    VIN 0 VDD18 EN ENB IBHC ISNS VOUT H L hcomp

* Controller input pins
CH     H      0      10f
CL     L      0      10f

* ------------------------------------------------------------------
* VOUT pin and the unloaded output
* ------------------------------------------------------------------
LPOUT  VOUT   pout   {lpin}
RPOUT  pout   VOUT_B {rpin}
CLOAD  VOUT_B 0      100p

* ------------------------------------------------------------------
* Idle current and offset, from a transient
* ------------------------------------------------------------------
.control
set num_threads=1
save i(vmla) v(vout_b) v(venv)
tran 1n 1u 0 5n
meas tran ila avg i(vmla) from=0.8u to=1u
meas tran vout avg v(vout_b) from=0.8u to=1u
meas tran vin avg v(venv) from=0.8u to=1u
let iq_ma = ila*1e3
let offset_mv = (vout - vin)*1e3
echo "iq_ma = $&iq_ma"
echo "offset_mv = $&offset_mv"
.endc
.end
