pstage on-resistance of each conducting switch at 60 mA
* ==================================================================
* pstage_ron.spice   switch on-resistance at 60 mA, one copy a state
* ==================================================================
* Each copy turns one switch on at the node voltages of a switcher
* state, holds the node on its source side and draws 60 mA from the
* other. Every other switch is off.

.param ion = 60m

* ------------------------------------------------------------------
* Q1, VIN to CFP
* ------------------------------------------------------------------
VIN1   vin1  0     {vdd}
VCN1   cfn1  0     0
VLX1   lx1   0     {vdd/2}
IQ1    cfp1  0     {ion}
VG11   g11   0     0
VG2P1  g2p1  0     {vdd}
VG2N1  g2n1  0     0
VG31   g31   0     0
VG41   g41   0     0
x1     vin1 0 cfp1 cfn1 lx1 g11 g2p1 g2n1 g31 g41 pstage

* ------------------------------------------------------------------
* Q2, CFP to LX with LX at VIN
* ------------------------------------------------------------------
VIN2   vin2  0     {vdd}
VCP2   cfp2  0     {vdd}
VCN2   cfn2  0     {vdd/2}
IQ2    lx2   0     {ion}
VG12   g12   0     {vdd}
VG2P2  g2p2  0     0
VG2N2  g2n2  0     {vdd}
VG32   g32   0     0
VG42   g42   0     0
x2     vin2 0 cfp2 cfn2 lx2 g12 g2p2 g2n2 g32 g42 pstage

* ------------------------------------------------------------------
* Q2, CFP to LX with LX at VIN/2
* ------------------------------------------------------------------
VIN3   vin3  0     {vdd}
VCP3   cfp3  0     {vdd/2}
VCN3   cfn3  0     0
IQ3    lx3   0     {ion}
VG13   g13   0     {vdd}
VG2P3  g2p3  0     0
VG2N3  g2n3  0     {vdd}
VG33   g33   0     0
VG43   g43   0     0
x3     vin3 0 cfp3 cfn3 lx3 g13 g2p3 g2n3 g33 g43 pstage

* ------------------------------------------------------------------
* Q3, CFN to LX with LX at VIN/2
* ------------------------------------------------------------------
VIN4   vin4  0     {vdd}
VCP4   cfp4  0     {vdd}
VCN4   cfn4  0     {vdd/2}
IQ4    lx4   0     {ion}
VG14   g14   0     {vdd}
VG2P4  g2p4  0     {vdd}
VG2N4  g2n4  0     0
VG34   g34   0     {vdd}
VG44   g44   0     0
x4     vin4 0 cfp4 cfn4 lx4 g14 g2p4 g2n4 g34 g44 pstage

* ------------------------------------------------------------------
* Q3, CFN to LX with LX at 0
* ------------------------------------------------------------------
VIN5   vin5  0     {vdd}
VCP5   cfp5  0     {vdd/2}
VCN5   cfn5  0     0
IQ5    lx5   0     {ion}
VG15   g15   0     {vdd}
VG2P5  g2p5  0     {vdd}
VG2N5  g2n5  0     0
VG35   g35   0     {vdd}
VG45   g45   0     0
x5     vin5 0 cfp5 cfn5 lx5 g15 g2p5 g2n5 g35 g45 pstage

* ------------------------------------------------------------------
* Q4, VSS to CFN
* ------------------------------------------------------------------
VIN6   vin6  0     {vdd}
VCP6   cfp6  0     {vdd/2}
VLX6   lx6   0     0
IQ6    cfn6  0     {ion}
VG16   g16   0     {vdd}
VG2P6  g2p6  0     {vdd}
VG2N6  g2n6  0     0
VG36   g36   0     0
VG46   g46   0     {vdd}
x6     vin6 0 cfp6 cfn6 lx6 g16 g2p6 g2n6 g36 g46 pstage

* ------------------------------------------------------------------
* Resistances
* ------------------------------------------------------------------
.control
set num_threads=1
op
let ron_q1    = (v(vin1) - v(cfp1)) / 60m
let ron_q2_hi = (v(cfp2) - v(lx2)) / 60m
let ron_q2_mid = (v(cfp3) - v(lx3)) / 60m
let ron_q3_mid = (v(cfn4) - v(lx4)) / 60m
let ron_q3_lo = (v(cfn5) - v(lx5)) / 60m
let ron_q4    = (0 - v(cfn6)) / 60m
let ron_max = ron_q1
foreach name ron_q2_hi ron_q2_mid ron_q3_mid ron_q3_lo ron_q4
  if $name > ron_max
    let ron_max = $name
  end
end
echo "ron_q1_ohm = $&ron_q1"
echo "ron_q2_hi_ohm = $&ron_q2_hi"
echo "ron_q2_mid_ohm = $&ron_q2_mid"
echo "ron_q3_mid_ohm = $&ron_q3_mid"
echo "ron_q3_lo_ohm = $&ron_q3_lo"
echo "ron_q4_ohm = $&ron_q4"
echo "ron_max_ohm = $&ron_max"
.endc
.end
