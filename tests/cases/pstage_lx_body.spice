* stage with Q2's PMOS well on LX, which the test must reject
.subckt pstage VIN GND CFP CFN LX G1 G2P G2N G3 G4
XQ1 CFP G1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=10
XQ2P LX G2P CFP LX sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=10
XQ2N LX G2N CFP LX sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100
+ nf=10
XQ3 CFN G3 LX CFN sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=10
XQ4 GND G4 CFN GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=10
.ends
