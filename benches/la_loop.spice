la loop gain and margins
* ==================================================================
* la_loop.spice   la loop gain, broken at the output
* ==================================================================

.param lnom  = 47u
.param ldcr  = 1
.param lq    = 25
.param lpin  = 0.5n
.param rpin  = 50m
.param ron   = 2.4

* LX sits where the buck carries the load's DC current, so the amplifier
* idles. The control loop below shifts it so that the amplifier sources or
* sinks each of the currents in the list.
.param rpath = {ldcr + rpin + ron}
.param vlx   = {vset*(1 + rpath/rload)}
.csparam vset  = {vset}
.csparam rload = {rload}
.csparam rpath = {rpath}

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
VSET   venvsrc 0     {vset}
RENV   venvsrc VENV  50

xla    VIN 0 VENV VFB VOUT EN ENB IBLA GP GN la
xsns   VIN 0 GP GN ISNS isense
xhc    VIN 0 VDD18 EN ENB IBHC ISNS VOUT H L hcomp

* Controller input pins
CH     H      0      10f
CL     L      0      10f

* Series voltage injection (Middlebrook), valid because VFB sees the 80 kohm divider against well under 50 ohm at VOUT
VINJ   VFB    VOUT   dc 0 ac 1

* ------------------------------------------------------------------
* VOUT pin, load and inductor branch
* ------------------------------------------------------------------
LPOUT  VOUT   pout   {lpin}
RPOUT  pout   VOUT_B {rpin}
RLOAD  VOUT_B 0      {rload}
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
* Margins
* ------------------------------------------------------------------
.control
set num_threads=1
save v(vout) v(vfb)

* Output currents, sourcing positive
set currents = ( -50m -20m -5m 0 5m 20m 50m )

let worst_phase = 1e3
let worst_gain = 1e3
foreach current $currents
  let vlx_now = vset + rpath*(vset/rload - $current)
  alter vlx dc = vlx_now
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
  let crossing = frequency[index - 1]

  * Take the largest gain wherever the phase is beyond -180 deg, so a
  * curve that never reaches -180 deg reads as 200 dB of margin.
  let beyond = loop_deg lt -180
  let gain_beyond = loop_db*beyond - 200*(1 - beyond)
  let gain_margin = -vecmax(gain_beyond)

  echo "output current $current A: crossing $&crossing Hz, phase margin $&phase_margin deg, gain margin $&gain_margin dB"
  if phase_margin < worst_phase
    let worst_phase = phase_margin
  end
  if gain_margin < worst_gain
    let worst_gain = gain_margin
  end
  destroy all
end

echo "phase_margin_deg = $&worst_phase"
echo "gain_margin_db = $&worst_gain"
.endc
.end
