v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
pstage.sch   three-level power switches and damped decoupling
========================================================} 0 -700 0 0 0.4 0.4 {}
C {iopin.sym} 40 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} 40 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 -540 0 0 {name=p3 lab=CFP}
C {iopin.sym} 40 -510 0 0 {name=p4 lab=CFN}
C {iopin.sym} 40 -480 0 0 {name=p5 lab=LX}
C {ipin.sym} 40 -450 0 0 {name=p6 lab=G1}
C {ipin.sym} 40 -420 0 0 {name=p7 lab=G2P}
C {ipin.sym} 40 -390 0 0 {name=p8 lab=G2N}
C {ipin.sym} 40 -360 0 0 {name=p9 lab=G3}
C {ipin.sym} 40 -330 0 0 {name=p10 lab=G4}
T {---- switches ----} 300 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -500 0 0 {name=Q1 W=1000 L=0.5 nf=100 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -470 0 1 {name=l11 lab=CFP}
C {lab_pin.sym} 380 -500 0 0 {name=l12 lab=G1}
C {lab_pin.sym} 420 -530 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 420 -500 0 1 {name=l14 lab=VIN}
T {Q1, 1.2 ohm at Vsg VIN} 340 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -250 0 0 {name=Q2P W=1000 L=0.5 nf=100 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -220 0 1 {name=l15 lab=LX}
C {lab_pin.sym} 380 -250 0 0 {name=l16 lab=G2P}
C {lab_pin.sym} 420 -280 0 1 {name=l17 lab=CFP}
C {lab_pin.sym} 420 -250 0 1 {name=l18 lab=CFP}
T {Q2 PMOS, 1.2 ohm at LX = VIN.
Well at CFP, never at LX.} 340 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -250 0 0 {name=Q2N W=600 L=0.5 nf=60 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l19 lab=CFP}
C {lab_pin.sym} 780 -250 0 0 {name=l20 lab=G2N}
C {lab_pin.sym} 820 -220 0 1 {name=l21 lab=LX}
C {lab_pin.sym} 820 -250 0 1 {name=l22 lab=LX}
T {Q2 NMOS, deep n-well, body LX.
Carries Q2 at LX = VIN/2.} 740 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=Q3 W=1000 L=0.5 nf=100 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l23 lab=LX}
C {lab_pin.sym} 380 0 0 0 {name=l24 lab=G3}
C {lab_pin.sym} 420 30 0 1 {name=l25 lab=CFN}
C {lab_pin.sym} 420 0 0 1 {name=l26 lab=CFN}
T {Q3, deep n-well, body CFN.
1.1 ohm at Vgs VIN/2} 340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 250 0 0 {name=Q4 W=1000 L=0.5 nf=100 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l27 lab=CFN}
C {lab_pin.sym} 380 250 0 0 {name=l28 lab=G4}
C {lab_pin.sym} 420 280 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l30 lab=VSS}
T {Q4, 1.2 ohm at Vgs VIN} 340 295 0 0 0.2 0.2 {}
T {---- damped VIN decoupling ----} 1100 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -500 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=110 spiceprefix=X}
C {lab_pin.sym} 1200 -530 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 1200 -470 0 1 {name=l32 lab=DAMP}
T {200 pF} 1140 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 -250 0 0 {name=RD W=60 L=2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -280 0 1 {name=l33 lab=DAMP}
C {lab_pin.sym} 1200 -220 0 1 {name=l34 lab=VSS}
T {1.6 ohm, sqrt(0.5 nH / 200 pF).
Damps the package ringing.} 1140 -205 0 0 0.2 0.2 {}
