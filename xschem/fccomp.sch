v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================
fccomp.sch   balance comparator with tap-select hysteresis
======================================================} 0 -700 0 0 0.45 0.45 {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VIN}
C {iopin.sym} 0 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -540 0 0 {name=p3 lab=PB}
C {ipin.sym} 0 -510 0 0 {name=p4 lab=ENR}
C {ipin.sym} 0 -480 0 0 {name=p5 lab=ENRB}
C {ipin.sym} 0 -450 0 0 {name=p6 lab=INP0}
C {ipin.sym} 0 -420 0 0 {name=p7 lab=INP1}
C {ipin.sym} 0 -390 0 0 {name=p8 lab=INN0}
C {ipin.sym} 0 -360 0 0 {name=p9 lab=INN1}
C {opin.sym} 300 -330 0 0 {name=p10 lab=OUT}
C {opin.sym} 300 -300 0 0 {name=p11 lab=OUTB}
T {The pair compares INP against INN. OUT selects the second tap of each side,
which moves the threshold for hysteresis. Copies drawn with m would share one mismatch draw.} 600 -600 0 0 0.25 0.25 {}
T {----------------------------------
tap select
----------------------------------} -60 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -50 0 0 {name=MSP0 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=ps}
C {lab_pin.sym} 20 -20 0 1 {name=l2 lab=INP0}
C {lab_pin.sym} -20 -50 0 0 {name=l3 lab=OUTB}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=VSS}
T {tap, output low} -60 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 -50 0 0 {name=MSP1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 -80 0 1 {name=l5 lab=ps}
C {lab_pin.sym} 360 -20 0 1 {name=l6 lab=INP1}
C {lab_pin.sym} 320 -50 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 360 -50 0 1 {name=l8 lab=VSS}
T {tap, output high} 280 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -50 0 0 {name=MSN0 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 -80 0 1 {name=l9 lab=ns}
C {lab_pin.sym} 700 -20 0 1 {name=l10 lab=INN0}
C {lab_pin.sym} 660 -50 0 0 {name=l11 lab=OUTB}
C {lab_pin.sym} 700 -50 0 1 {name=l12 lab=VSS}
T {tap, output low} 620 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 -50 0 0 {name=MSN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 -80 0 1 {name=l13 lab=ns}
C {lab_pin.sym} 1040 -20 0 1 {name=l14 lab=INN1}
C {lab_pin.sym} 1000 -50 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 1040 -50 0 1 {name=l16 lab=VSS}
T {tap, output high} 960 -5 0 0 0.2 0.2 {}
T {----------------------------------
preamplifier
----------------------------------} -60 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 350 0 0 {name=MPT1 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l17 lab=t1}
C {lab_pin.sym} 20 380 0 1 {name=l18 lab=VIN}
C {lab_pin.sym} -20 350 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 20 350 0 1 {name=l20 lab=VIN}
T {tail 15 uA} -60 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 350 0 0 {name=MPA1 W=48 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 320 0 1 {name=l21 lab=a1}
C {lab_pin.sym} 360 380 0 1 {name=l22 lab=t1}
C {lab_pin.sym} 320 350 0 0 {name=l23 lab=ps}
C {lab_pin.sym} 360 350 0 1 {name=l24 lab=t1}
T {pair, area for offset} 280 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 350 0 0 {name=MPB1 W=48 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 320 0 1 {name=l25 lab=b1}
C {lab_pin.sym} 700 380 0 1 {name=l26 lab=t1}
C {lab_pin.sym} 660 350 0 0 {name=l27 lab=ns}
C {lab_pin.sym} 700 350 0 1 {name=l28 lab=t1}
T {pair, area for offset} 620 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 350 0 0 {name=MNA1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 320 0 1 {name=l29 lab=a1}
C {lab_pin.sym} 1040 380 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1000 350 0 0 {name=l31 lab=a1}
C {lab_pin.sym} 1040 350 0 1 {name=l32 lab=VSS}
T {diode, area and low gm for offset} 960 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 350 0 0 {name=MNB1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 320 0 1 {name=l33 lab=b1}
C {lab_pin.sym} 1380 380 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1340 350 0 0 {name=l35 lab=b1}
C {lab_pin.sym} 1380 350 0 1 {name=l36 lab=VSS}
T {diode, area and low gm for offset} 1300 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 350 0 0 {name=MNAX1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 320 0 1 {name=l37 lab=a1}
C {lab_pin.sym} 1720 380 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1680 350 0 0 {name=l39 lab=b1}
C {lab_pin.sym} 1720 350 0 1 {name=l40 lab=VSS}
T {cross pair, half of diode} 1640 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 350 0 0 {name=MNBX1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2060 320 0 1 {name=l41 lab=b1}
C {lab_pin.sym} 2060 380 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2020 350 0 0 {name=l43 lab=a1}
C {lab_pin.sym} 2060 350 0 1 {name=l44 lab=VSS}
T {cross pair, half of diode} 1980 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 350 0 0 {name=MPT2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2400 320 0 1 {name=l45 lab=t2}
C {lab_pin.sym} 2400 380 0 1 {name=l46 lab=VIN}
C {lab_pin.sym} 2360 350 0 0 {name=l47 lab=PB}
C {lab_pin.sym} 2400 350 0 1 {name=l48 lab=VIN}
T {tail 10 uA} 2320 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 570 0 0 {name=MPA2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=l49 lab=a2}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=t2}
C {lab_pin.sym} -20 570 0 0 {name=l51 lab=a1}
C {lab_pin.sym} 20 570 0 1 {name=l52 lab=t2}
T {second pair} -60 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 570 0 0 {name=MPB2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 540 0 1 {name=l53 lab=b2}
C {lab_pin.sym} 360 600 0 1 {name=l54 lab=t2}
C {lab_pin.sym} 320 570 0 0 {name=l55 lab=b1}
C {lab_pin.sym} 360 570 0 1 {name=l56 lab=t2}
T {second pair} 280 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 570 0 0 {name=MNA2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 540 0 1 {name=l57 lab=a2}
C {lab_pin.sym} 700 600 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 660 570 0 0 {name=l59 lab=a2}
C {lab_pin.sym} 700 570 0 1 {name=l60 lab=VSS}
T {diode, area for offset} 620 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 570 0 0 {name=MNB2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 540 0 1 {name=l61 lab=b2}
C {lab_pin.sym} 1040 600 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1000 570 0 0 {name=l63 lab=b2}
C {lab_pin.sym} 1040 570 0 1 {name=l64 lab=VSS}
T {diode, area for offset} 960 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 570 0 0 {name=MNAX2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 540 0 1 {name=l65 lab=a2}
C {lab_pin.sym} 1380 600 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1340 570 0 0 {name=l67 lab=b2}
C {lab_pin.sym} 1380 570 0 1 {name=l68 lab=VSS}
T {cross pair, half of diode} 1300 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 570 0 0 {name=MNBX2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 540 0 1 {name=l69 lab=b2}
C {lab_pin.sym} 1720 600 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1680 570 0 0 {name=l71 lab=a2}
C {lab_pin.sym} 1720 570 0 1 {name=l72 lab=VSS}
T {cross pair, half of diode} 1640 615 0 0 0.2 0.2 {}
T {----------------------------------
gain stage and output
----------------------------------} -60 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 970 0 0 {name=MPT3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 940 0 1 {name=l73 lab=t3}
C {lab_pin.sym} 20 1000 0 1 {name=l74 lab=VIN}
C {lab_pin.sym} -20 970 0 0 {name=l75 lab=PB}
C {lab_pin.sym} 20 970 0 1 {name=l76 lab=VIN}
T {tail 10 uA} -60 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 970 0 0 {name=MPA3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 940 0 1 {name=l77 lab=d3}
C {lab_pin.sym} 360 1000 0 1 {name=l78 lab=t3}
C {lab_pin.sym} 320 970 0 0 {name=l79 lab=a2}
C {lab_pin.sym} 360 970 0 1 {name=l80 lab=t3}
T {gain stage pair} 280 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 970 0 0 {name=MPB3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 940 0 1 {name=l81 lab=x}
C {lab_pin.sym} 700 1000 0 1 {name=l82 lab=t3}
C {lab_pin.sym} 660 970 0 0 {name=l83 lab=b2}
C {lab_pin.sym} 700 970 0 1 {name=l84 lab=t3}
T {gain stage pair} 620 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 970 0 0 {name=MND3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 940 0 1 {name=l85 lab=d3}
C {lab_pin.sym} 1040 1000 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1000 970 0 0 {name=l87 lab=d3}
C {lab_pin.sym} 1040 970 0 1 {name=l88 lab=VSS}
T {mirror load} 960 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 970 0 0 {name=MNX3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 940 0 1 {name=l89 lab=x}
C {lab_pin.sym} 1380 1000 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1340 970 0 0 {name=l91 lab=d3}
C {lab_pin.sym} 1380 970 0 1 {name=l92 lab=VSS}
T {mirror load} 1300 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 970 0 0 {name=MNXOFF W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 940 0 1 {name=l93 lab=x}
C {lab_pin.sym} 1720 1000 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1680 970 0 0 {name=l95 lab=ENRB}
C {lab_pin.sym} 1720 970 0 1 {name=l96 lab=VSS}
T {off clamp} 1640 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 970 0 0 {name=MNY W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2060 940 0 1 {name=l97 lab=y}
C {lab_pin.sym} 2060 1000 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 2020 970 0 0 {name=l99 lab=x}
C {lab_pin.sym} 2060 970 0 1 {name=l100 lab=VSS}
T {scaled to mirror, no offset} 1980 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 970 0 0 {name=MPY W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2400 940 0 1 {name=l101 lab=y}
C {lab_pin.sym} 2400 1000 0 1 {name=l102 lab=VIN}
C {lab_pin.sym} 2360 970 0 0 {name=l103 lab=PB}
C {lab_pin.sym} 2400 970 0 1 {name=l104 lab=VIN}
T {load 5 uA} 2320 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1190 0 0 {name=MPYOFF W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1160 0 1 {name=l105 lab=y}
C {lab_pin.sym} 20 1220 0 1 {name=l106 lab=VIN}
C {lab_pin.sym} -20 1190 0 0 {name=l107 lab=ENR}
C {lab_pin.sym} 20 1190 0 1 {name=l108 lab=VIN}
T {off clamp} -60 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 1190 0 0 {name=MPO W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 1160 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 360 1220 0 1 {name=l110 lab=VIN}
C {lab_pin.sym} 320 1190 0 0 {name=l111 lab=y}
C {lab_pin.sym} 360 1190 0 1 {name=l112 lab=VIN}
T {output inverter} 280 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 1190 0 0 {name=MNO W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 1160 0 1 {name=l113 lab=OUT}
C {lab_pin.sym} 700 1220 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 660 1190 0 0 {name=l115 lab=y}
C {lab_pin.sym} 700 1190 0 1 {name=l116 lab=VSS}
T {output inverter} 620 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 1190 0 0 {name=MPON W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 1160 0 1 {name=l117 lab=OUTB}
C {lab_pin.sym} 1040 1220 0 1 {name=l118 lab=VIN}
C {lab_pin.sym} 1000 1190 0 0 {name=l119 lab=OUT}
C {lab_pin.sym} 1040 1190 0 1 {name=l120 lab=VIN}
T {complement} 960 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 1190 0 0 {name=MNON W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 1160 0 1 {name=l121 lab=OUTB}
C {lab_pin.sym} 1380 1220 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1340 1190 0 0 {name=l123 lab=OUT}
C {lab_pin.sym} 1380 1190 0 1 {name=l124 lab=VSS}
T {complement} 1300 1235 0 0 0.2 0.2 {}
C {capa.sym} 1700 1190 0 0 {name=CWX m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 1160 0 1 {name=l125 lab=x}
C {lab_pin.sym} 1700 1220 0 1 {name=l126 lab=VSS}
T {wire load} 1640 1235 0 0 0.2 0.2 {}
