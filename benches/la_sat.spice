la saturation margins and output impedance at idle
* ==================================================================
* la_sat.spice   la saturation margins and output impedance
* ==================================================================

.param lnom  = 47u
.param ldcr  = 1
.param lq    = 25
.param lpin  = 0.5n
.param rpin  = 50m
.param ron   = 2.4
.param rload = 50

* LX sits where the buck carries the load's DC current, so the amplifier idles
.param vlx   = {vset*(1 + (ldcr + rpin + ron)/rload)}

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
RLOAD  VOUT_B 0      {rload}
CLOAD  VOUT_B 0      100p

* Test current for the closed-loop output impedance
ITEST  0      VOUT_B dc 0 ac 1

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
* Saturation margins at the operating point
* ------------------------------------------------------------------
.control
set num_threads=1
op

* Every device of la that conducts in saturation, switches left out.
* Diodes are listed too, so a resized mirror cannot drop out unseen.
set nmos = ( mb0 mb1 mb3 mbnc m5 m6 m7 m8 mfnr mfn mb5 mfn2 mfn1 mno )
set pmos = ( mbp mb2 mbpc mt m1 m2 m9 m10 m11 m12 mfpr mfp mb4 mfp2 mfp1 mpo )

let worst = 1e3
set worst_device = none
foreach device $nmos
  set vds_name = @m.xla.x{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]
  set vdsat_name = @m.xla.x{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let vds = $vds_name
  let vdsat = $vdsat_name
  let margin = (vds - vdsat)*1e3
  set id_name = @m.xla.x{$device}.msky130_fd_pr__nfet_g5v0d10v5[id]
  let id = $id_name*1e6
  echo "device $device: vds $&vds vdsat $&vdsat margin $&margin mV id $&id uA"
  if margin < worst
    let worst = margin
    set worst_device = $device
  end
end
foreach device $pmos
  set vds_name = @m.xla.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]
  set vdsat_name = @m.xla.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let vds = $vds_name
  let vdsat = $vdsat_name
  let margin = (abs(vds) - abs(vdsat))*1e3
  set id_name = @m.xla.x{$device}.msky130_fd_pr__pfet_g5v0d10v5[id]
  let id = $id_name*1e6
  echo "device $device: vds $&vds vdsat $&vdsat margin $&margin mV id $&id uA"
  if margin < worst
    let worst = margin
    set worst_device = $device
  end
end
echo "smallest margin in $worst_device"
echo "sat_margin_mv = $&worst"

* ------------------------------------------------------------------
* Closed-loop output impedance
* ------------------------------------------------------------------
* The real part at 1 MHz is the resistive floor that the switcher's
* ripple current sees; the inductive part is the loop's L_eq.
ac lin 1 1e6 1e6
let zout = v(vout_b)/1
let zout_ohm = mag(zout)
let zout_floor_ohm = real(zout)
echo "zout_ohm = $&zout_ohm"
echo "zout_floor_ohm = $&zout_floor_ohm"
.endc
.end
