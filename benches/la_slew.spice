la slew rate on envelope steps
* ==================================================================
* la_slew.spice   la slew rate, 0.6 to 2.4 V envelope steps
* ==================================================================

.param lnom  = 47u
.param ldcr  = 1
.param lq    = 25
.param lpin  = 0.5n
.param rpin  = 50m
.param ron   = 2.4
.param vlow  = 0.6
.param vhigh = 2.4
.param tedge = 20n
.csparam vlow = {vlow}
.csparam vhigh = {vhigh}

* LX sits where the buck carries the load's DC current at the low level
.param vlx   = {vlow*(1 + (ldcr + rpin + ron)/50)}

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
* Envelope steps through 50 ohm and the VENV pin
* ------------------------------------------------------------------
VSTEP  venvsrc 0     pwl(0 {vlow} 200n {vlow} {200n+tedge} {vhigh} 700n {vhigh} {700n+tedge} {vlow})
RENV   venvsrc VENV_B 50
LPENV  VENV_B penv   {lpin}
RPENV  penv   VENV   {rpin}
CPENV  VENV   0      1p

* ------------------------------------------------------------------
* Amplifier, current sense and comparators
* ------------------------------------------------------------------
xla    VIN 0 VENV VOUT VOUT EN ENB IBLA GP GN la
xsns   VIN 0 GP GN ISNS isense
xhc    VIN 0 VDD18 EN ENB IBHC ISNS VOUT H L hcomp

* Controller input pins
CH     H      0      10f
CL     L      0      10f

* ------------------------------------------------------------------
* VOUT pin, load and inductor branch
* ------------------------------------------------------------------
LPOUT  VOUT   pout   {lpin}
RPOUT  pout   VOUT_B {rpin}
RLOAD  VOUT_B 0      50
CLOAD  VOUT_B 0      100p

* Inductor with DCR and its Q = 25 loss at 5 MHz
LOUT   LX_B   lout_n {lnom*lscale}
ROUT   lout_n VOUT_B {ldcr}
RQOUT  LX_B   VOUT_B {lq*6.2831853*5e6*lnom*lscale}

* LX held through two conducting switches of the stage
VLX    lxsrc  0      {vlx}
RON    lxsrc  LX     {ron}
LPLX   LX     plx    {lpin}
RPLX   plx    LX_B   {rpin}

* ------------------------------------------------------------------
* Slew rate, 10 to 90 % of the step at the load
* ------------------------------------------------------------------
.control
set num_threads=1
save v(vout_b)
tran 0.2n 1.2u 0 0.5n

let v10 = vlow + 0.1*(vhigh - vlow)
let v90 = vlow + 0.9*(vhigh - vlow)
meas tran rise10 when v(vout_b)=$&v10 rise=1
meas tran rise90 when v(vout_b)=$&v90 rise=1
meas tran fall90 when v(vout_b)=$&v90 fall=1
meas tran fall10 when v(vout_b)=$&v10 fall=1
let rise_v_per_us = (v90 - v10)/(rise90 - rise10)*1e-6
let fall_v_per_us = (v90 - v10)/(fall10 - fall90)*1e-6
echo "rise_v_per_us = $&rise_v_per_us"
echo "fall_v_per_us = $&fall_v_per_us"
.endc
.end
