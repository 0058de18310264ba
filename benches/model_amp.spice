* ermtrack model_amp: amplifier supply current, gates and closed-loop response
* ==================================================================
* model_amp.spice   amplifier with sense, comparators, bias, precharge
* ==================================================================
* A DC sweep of the output current gives the supply current of every
* analog block against the amplifier's current, and the output gates.
* An AC run gives VOUT against VENV into 50 ohm and 100 pF.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include board_params.spice

.param venv = 1.0

* ------------------------------------------------------------------
* Supplies, pins and enables
* ------------------------------------------------------------------
VSUP   board  0      {vdd}
CBRD   board  0      1u
LPIN   board  vinpin {lpin}
RPIN   vinpin VIN    {rpin}
VCTL   VDD18  0      {vdd_ctl}

REN    VIN    EN     1k
RENB   ENB    0      1k
RPREB  VIN    PREB   1k
RPRE   PRE    0      1k

* ------------------------------------------------------------------
* Blocks, each on its own supply ammeter
* ------------------------------------------------------------------
VMBI   VIN    VINBI  0
VMLA   VIN    VINLA  0
VMSN   VIN    VINSN  0
VMHC   VIN    VINHC  0
VMFC   VIN    VINFC  0
xbias  VINBI 0 VDD18 EN ENB RDY IBLA IBHC IBFC bias
xla    VINLA 0 VENV VOUT LAOUT EN ENB IBLA GP GN la
xsns   VINSN 0 GP GN ISNS isense
xhc    VINHC 0 VDD18 EN ENB IBHC ISNS VOUT H L hcomp
xfc    VINFC 0 VDD18 CFP CFN EN ENB PRE PREB IBFC DONE B BHI BLO fcpre

* CF held at VIN/2 by its plates
VCFP   CFP    0      {vdd}
VCFN   CFN    0      {vdd/2}

CH     H      0      10f
CL     L      0      10f
CDONE  DONE   0      10f
CB     B      0      10f
CBHI   BHI    0      10f
CBLO   BLO    0      10f

* ------------------------------------------------------------------
* Envelope, output ammeter, pin and load
* ------------------------------------------------------------------
VSET   venvsrc 0     dc {venv} ac 1
RENV   venvsrc VENV  50

VMOUT  LAOUT  VOUT   0
LPOUT  VOUT   pout   {lpin}
RPOUT  pout   VOUT_B {rpin}
RLOAD  VOUT_B 0      50
CLOAD  VOUT_B 0      100p
ILOAD  VOUT_B 0      0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc ILOAD -60m 20m 1m
let i_la = i(vmout)
let i_vin = -i(vsup)
let i_ctl = -i(vctl)
let i_plates = -i(vcfp)
let i_bottom = -i(vcfn)
wrdata model_amp_dc.dat i_la i_vin i_ctl i_plates i_bottom v(GP) v(GN) v(VOUT)
ac dec 20 1e5 1e9
let h_real = real(v(VOUT_B) / v(VENV))
let h_imag = imag(v(VOUT_B) / v(VENV))
wrdata model_amp_ac.dat h_real h_imag
.endc
.end
