v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
lshift.sch   1.8 V to VIN level shifter
========================================================} 0 -700 0 0 0.4 0.4 {}
C {ipin.sym} 40 -600 0 0 {name=p1 lab=IN}
C {iopin.sym} 40 -570 0 0 {name=p2 lab=VDD18}
C {iopin.sym} 40 -540 0 0 {name=p3 lab=VIN}
C {iopin.sym} 40 -510 0 0 {name=p4 lab=VSS}
C {opin.sym} 40 -480 0 0 {name=p5 lab=OUT}
C {opin.sym} 40 -450 0 0 {name=p6 lab=OUTB}
T {---- input inverter, VDD18 ----} 40 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -300 0 0 {name=MPI W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -270 0 1 {name=l7 lab=INB}
C {lab_pin.sym} 100 -300 0 0 {name=l8 lab=IN}
C {lab_pin.sym} 140 -330 0 1 {name=l9 lab=VDD18}
C {lab_pin.sym} 140 -300 0 1 {name=l10 lab=VDD18}
T {L 0.35 for leakage} 60 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -100 0 0 {name=MNI W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -130 0 1 {name=l11 lab=INB}
C {lab_pin.sym} 100 -100 0 0 {name=l12 lab=IN}
C {lab_pin.sym} 140 -70 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 140 -100 0 1 {name=l14 lab=VSS}
T {L 0.35 for leakage} 60 -55 0 0 0.2 0.2 {}
T {---- cross-coupled latch, VIN ----} 400 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -300 0 0 {name=MPL1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -270 0 1 {name=l15 lab=XB}
C {lab_pin.sym} 460 -300 0 0 {name=l16 lab=X}
C {lab_pin.sym} 500 -330 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 500 -300 0 1 {name=l18 lab=VIN}
T {weak, loses to pull-down} 420 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -300 0 0 {name=MPL2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -270 0 1 {name=l19 lab=X}
C {lab_pin.sym} 760 -300 0 0 {name=l20 lab=XB}
C {lab_pin.sym} 800 -330 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 800 -300 0 1 {name=l22 lab=VIN}
T {weak, loses to pull-down} 720 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -100 0 0 {name=MNL1 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l23 lab=XB}
C {lab_pin.sym} 460 -100 0 0 {name=l24 lab=IN}
C {lab_pin.sym} 500 -70 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 500 -100 0 1 {name=l26 lab=VSS}
T {Vgs 1.6 V at ss_cold} 420 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -100 0 0 {name=MNL2 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l27 lab=X}
C {lab_pin.sym} 760 -100 0 0 {name=l28 lab=INB}
C {lab_pin.sym} 800 -70 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 800 -100 0 1 {name=l30 lab=VSS}
T {Vgs 1.6 V at ss_cold} 720 -55 0 0 0.2 0.2 {}
T {---- output inverters ----} 1080 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -300 0 0 {name=MPO1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -270 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 1140 -300 0 0 {name=l32 lab=XB}
C {lab_pin.sym} 1180 -330 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 1180 -300 0 1 {name=l34 lab=VIN}
T {drives gdrv input} 1100 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -100 0 0 {name=MNO1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -130 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 1140 -100 0 0 {name=l36 lab=XB}
C {lab_pin.sym} 1180 -70 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1180 -100 0 1 {name=l38 lab=VSS}
T {drives gdrv input} 1100 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 -300 0 0 {name=MPO2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 -270 0 1 {name=l39 lab=OUTB}
C {lab_pin.sym} 1440 -300 0 0 {name=l40 lab=X}
C {lab_pin.sym} 1480 -330 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} 1480 -300 0 1 {name=l42 lab=VIN}
T {matches OUT load on latch} 1400 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -100 0 0 {name=MNO2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=l43 lab=OUTB}
C {lab_pin.sym} 1440 -100 0 0 {name=l44 lab=X}
C {lab_pin.sym} 1480 -70 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1480 -100 0 1 {name=l46 lab=VSS}
T {matches OUT load on latch} 1400 -55 0 0 0.2 0.2 {}
T {---- wire loads ----} 1760 -380 0 0 0.3 0.3 {}
C {capa.sym} 1800 -280 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 -310 0 1 {name=l47 lab=X}
C {lab_pin.sym} 1800 -250 0 1 {name=l48 lab=VSS}
C {capa.sym} 1900 -280 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 -310 0 1 {name=l49 lab=XB}
C {lab_pin.sym} 1900 -250 0 1 {name=l50 lab=VSS}
C {capa.sym} 1800 -120 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 -150 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 1800 -90 0 1 {name=l52 lab=VSS}
C {capa.sym} 1900 -120 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 -150 0 1 {name=l53 lab=OUTB}
C {lab_pin.sym} 1900 -90 0 1 {name=l54 lab=VSS}
