v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================
  isense.sch   replica current sense for la
=============================================} 40 -520 0 0 0.5 0.5 {}
C {iopin.sym} 40 -340 0 0 {name=p1 lab=VIN}
C {iopin.sym} 40 -315 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -290 0 0 {name=p3 lab=GP}
C {ipin.sym} 40 -265 0 0 {name=p4 lab=GN}
C {opin.sym} 340 -240 0 0 {name=p5 lab=ISNS}
T {one MPO finger, 1/50} 160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 200 0 0 {name=MPS W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 230 0 1 {name=l1 lab=ISNS}
C {lab_pin.sym} 100 200 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 140 170 0 1 {name=l3 lab=VIN}
C {lab_pin.sym} 140 200 0 1 {name=l4 lab=VIN}
T {one MNO finger, 1/50} 540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=MNS W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l5 lab=ISNS}
C {lab_pin.sym} 480 200 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 520 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l8 lab=VSS}
T {route to hcomp} 920 240 0 0 0.2 0.2 {}
C {capa.sym} 880 200 0 0 {name=CW1 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 880 170 0 1 {name=l9 lab=ISNS}
C {lab_pin.sym} 880 230 0 1 {name=l10 lab=VSS}
