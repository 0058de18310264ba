la loop gain and margins
* ==================================================================
* la_loop.spice   la loop gain, broken at the output
* ==================================================================

* ------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------
VSUP   board  0      {vdd}
CBRD   board  0      1u
LPIN   board  vinpin 0.5n
RPIN   vinpin VIN    50m
VCTL   VDD18  0      {vdd_ctl}

REN    VIN    EN     1k
RENB   ENB    0      1k
RBEN   VIN    BEN    1k
RBENB  BENB   0      1k

* ------------------------------------------------------------------
* Bias and its other loads
* ------------------------------------------------------------------
xbias  VIN 0 VDD18 BEN BENB RDY IBLA IBHC IBFC bias
XDHC   IBHC IBHC 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XDFC   IBFC IBFC 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* ------------------------------------------------------------------
* Amplifier, replica sense and load
* ------------------------------------------------------------------
VSET   venvsrc 0     {vset}
RENV   venvsrc VENV  50

xla    VIN 0 VENV VFB VOUT EN ENB IBLA GP GN la
xsns   VIN 0 GP GN ISNS isense
VSNS   ISNS   0      1.5

RLOAD  VOUT   0      {rload}
CLOAD  VOUT   0      100p

* Series voltage injection (Middlebrook), valid because VFB sees the 80 kohm divider against well under 50 ohm at VOUT
VINJ   VFB    VOUT   dc 0 ac 1

* ------------------------------------------------------------------
* Margins
* ------------------------------------------------------------------
.control
set num_threads=1
ac dec 100 1e3 3e9

let loop = -v(vout)/v(vfb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
* Walk to the first point below 0 dB and interpolate the phase there.
* A .meas would print its own line, so vector indexing is used instead.
let index = 1
while loop_db[index] > 0
  let index = index + 1
end
let above = loop_db[index - 1]
let below = loop_db[index]
let fraction = above/(above - below)
let phase_cross = loop_deg[index - 1] + fraction*(loop_deg[index] - loop_deg[index - 1])
let phase_margin = 180 + phase_cross

* Take the largest gain wherever the phase is beyond -180 deg, so a
* curve that never reaches -180 deg reads as 200 dB of margin.
let beyond = loop_deg lt -180
let gain_beyond = loop_db*beyond - 200*(1 - beyond)
let gain_margin = -vecmax(gain_beyond)

echo "phase_margin_deg = $&phase_margin"
echo "gain_margin_db = $&gain_margin"
.endc
.end
