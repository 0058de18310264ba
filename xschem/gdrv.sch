v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
gdrv.sch   break-before-make driver for one switch pair
========================================================} 0 -700 0 0 0.4 0.4 {}
C {ipin.sym} 40 -600 0 0 {name=p1 lab=IN}
C {ipin.sym} 40 -570 0 0 {name=p2 lab=EN}
C {iopin.sym} 40 -540 0 0 {name=p3 lab=VIN}
C {iopin.sym} 40 -510 0 0 {name=p4 lab=VSS}
C {opin.sym} 40 -480 0 0 {name=p5 lab=GHP}
C {opin.sym} 40 -450 0 0 {name=p6 lab=GHN}
C {opin.sym} 40 -420 0 0 {name=p7 lab=GL}
T {---- high-side request ----} 80 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -200 0 0 {name=MPINV W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l8 lab=INB}
C {lab_pin.sym} 80 -200 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 120 -230 0 1 {name=l10 lab=VIN}
C {lab_pin.sym} 120 -200 0 1 {name=l11 lab=VIN}
T {local complement} 40 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -40 0 0 {name=MNINV W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l12 lab=INB}
C {lab_pin.sym} 80 -40 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 120 -10 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 120 -40 0 1 {name=l15 lab=VSS}
T {half of PMOS width} 40 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=MPHS1 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l16 lab=NHS}
C {lab_pin.sym} 380 -200 0 0 {name=l17 lab=IN}
C {lab_pin.sym} 420 -230 0 1 {name=l18 lab=VIN}
C {lab_pin.sym} 420 -200 0 1 {name=l19 lab=VIN}
T {parallel pull-up} 340 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 550 -200 0 0 {name=MPHS2 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 570 -170 0 1 {name=l20 lab=NHS}
C {lab_pin.sym} 530 -200 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 570 -230 0 1 {name=l22 lab=VIN}
C {lab_pin.sym} 570 -200 0 1 {name=l23 lab=VIN}
T {parallel pull-up} 490 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -200 0 0 {name=MPHS3 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l24 lab=NHS}
C {lab_pin.sym} 680 -200 0 0 {name=l25 lab=LOOFF}
C {lab_pin.sym} 720 -230 0 1 {name=l26 lab=VIN}
C {lab_pin.sym} 720 -200 0 1 {name=l27 lab=VIN}
T {parallel pull-up} 640 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 850 -200 0 0 {name=MPHS4 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 870 -170 0 1 {name=l28 lab=NHS}
C {lab_pin.sym} 830 -200 0 0 {name=l29 lab=LOOFFD}
C {lab_pin.sym} 870 -230 0 1 {name=l30 lab=VIN}
C {lab_pin.sym} 870 -200 0 1 {name=l31 lab=VIN}
T {parallel pull-up} 790 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -40 0 0 {name=MNHS1 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l32 lab=NHS}
C {lab_pin.sym} 380 -40 0 0 {name=l33 lab=IN}
C {lab_pin.sym} 420 -10 0 1 {name=l34 lab=HS_S1}
C {lab_pin.sym} 420 -40 0 1 {name=l35 lab=VSS}
T {4-high stack} 340 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 -40 0 0 {name=MNHS2 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 570 -70 0 1 {name=l36 lab=HS_S1}
C {lab_pin.sym} 530 -40 0 0 {name=l37 lab=EN}
C {lab_pin.sym} 570 -10 0 1 {name=l38 lab=HS_S2}
C {lab_pin.sym} 570 -40 0 1 {name=l39 lab=VSS}
T {4-high stack} 490 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -40 0 0 {name=MNHS3 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l40 lab=HS_S2}
C {lab_pin.sym} 680 -40 0 0 {name=l41 lab=LOOFF}
C {lab_pin.sym} 720 -10 0 1 {name=l42 lab=HS_S3}
C {lab_pin.sym} 720 -40 0 1 {name=l43 lab=VSS}
T {4-high stack} 640 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 850 -40 0 0 {name=MNHS4 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 870 -70 0 1 {name=l44 lab=HS_S3}
C {lab_pin.sym} 830 -40 0 0 {name=l45 lab=LOOFFD}
C {lab_pin.sym} 870 -10 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 870 -40 0 1 {name=l47 lab=VSS}
T {4-high stack} 790 5 0 0 0.2 0.2 {}
T {waits for GL sensed low,
both direct and delayed} 340 100 0 0 0.2 0.2 {}
T {---- high-side taper ----} 1580 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -200 0 0 {name=MPA W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l48 lab=HA}
C {lab_pin.sym} 1580 -200 0 0 {name=l49 lab=NHS}
C {lab_pin.sym} 1620 -230 0 1 {name=l50 lab=VIN}
C {lab_pin.sym} 1620 -200 0 1 {name=l51 lab=VIN}
T {taper 1} 1540 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -40 0 0 {name=MNA W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l52 lab=HA}
C {lab_pin.sym} 1580 -40 0 0 {name=l53 lab=NHS}
C {lab_pin.sym} 1620 -10 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1620 -40 0 1 {name=l55 lab=VSS}
T {half of PMOS width} 1540 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -200 0 0 {name=MPB W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -170 0 1 {name=l56 lab=HB}
C {lab_pin.sym} 1880 -200 0 0 {name=l57 lab=HA}
C {lab_pin.sym} 1920 -230 0 1 {name=l58 lab=VIN}
C {lab_pin.sym} 1920 -200 0 1 {name=l59 lab=VIN}
T {GHP taper 2} 1840 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -40 0 0 {name=MNB W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 -70 0 1 {name=l60 lab=HB}
C {lab_pin.sym} 1880 -40 0 0 {name=l61 lab=HA}
C {lab_pin.sym} 1920 -10 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1920 -40 0 1 {name=l63 lab=VSS}
T {half of PMOS width} 1840 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -200 0 0 {name=MPC W=60 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 1 {name=l64 lab=HC}
C {lab_pin.sym} 2180 -200 0 0 {name=l65 lab=HB}
C {lab_pin.sym} 2220 -230 0 1 {name=l66 lab=VIN}
C {lab_pin.sym} 2220 -200 0 1 {name=l67 lab=VIN}
T {GHP taper 3} 2140 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -40 0 0 {name=MNC W=30 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -70 0 1 {name=l68 lab=HC}
C {lab_pin.sym} 2180 -40 0 0 {name=l69 lab=HB}
C {lab_pin.sym} 2220 -10 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2220 -40 0 1 {name=l71 lab=VSS}
T {half of PMOS width} 2140 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -200 0 0 {name=MPGHP W=240 L=0.5 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -170 0 1 {name=l72 lab=GHP}
C {lab_pin.sym} 2480 -200 0 0 {name=l73 lab=HC}
C {lab_pin.sym} 2520 -230 0 1 {name=l74 lab=VIN}
C {lab_pin.sym} 2520 -200 0 1 {name=l75 lab=VIN}
T {fast pull-up turns the
high side off} 2440 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -40 0 0 {name=MNGHP W=30 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2520 -70 0 1 {name=l76 lab=GHP}
C {lab_pin.sym} 2480 -40 0 0 {name=l77 lab=HC}
C {lab_pin.sym} 2520 -10 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2520 -40 0 1 {name=l79 lab=VSS}
T {slow turn-on, caps switch-node dV/dt} 2440 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -200 0 0 {name=MPD W=30 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -170 0 1 {name=l80 lab=HD}
C {lab_pin.sym} 2780 -200 0 0 {name=l81 lab=HA}
C {lab_pin.sym} 2820 -230 0 1 {name=l82 lab=VIN}
C {lab_pin.sym} 2820 -200 0 1 {name=l83 lab=VIN}
T {GHN taper 2} 2740 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -40 0 0 {name=MND W=15 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -70 0 1 {name=l84 lab=HD}
C {lab_pin.sym} 2780 -40 0 0 {name=l85 lab=HA}
C {lab_pin.sym} 2820 -10 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 2820 -40 0 1 {name=l87 lab=VSS}
T {half of PMOS width} 2740 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -200 0 0 {name=MPGHN W=30 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3120 -170 0 1 {name=l88 lab=GHN}
C {lab_pin.sym} 3080 -200 0 0 {name=l89 lab=HD}
C {lab_pin.sym} 3120 -230 0 1 {name=l90 lab=VIN}
C {lab_pin.sym} 3120 -200 0 1 {name=l91 lab=VIN}
T {slow turn-on of the Q2 NMOS} 3040 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 -40 0 0 {name=MNGHN W=60 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3120 -70 0 1 {name=l92 lab=GHN}
C {lab_pin.sym} 3080 -40 0 0 {name=l93 lab=HD}
C {lab_pin.sym} 3120 -10 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 3120 -40 0 1 {name=l95 lab=VSS}
T {half of PMOS width} 3040 5 0 0 0.2 0.2 {}
T {---- low-side request ----} 80 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=MPLS1 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l96 lab=NLS}
C {lab_pin.sym} 380 400 0 0 {name=l97 lab=INB}
C {lab_pin.sym} 420 370 0 1 {name=l98 lab=VIN}
C {lab_pin.sym} 420 400 0 1 {name=l99 lab=VIN}
T {parallel pull-up} 340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 550 400 0 0 {name=MPLS2 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 570 430 0 1 {name=l100 lab=NLS}
C {lab_pin.sym} 530 400 0 0 {name=l101 lab=EN}
C {lab_pin.sym} 570 370 0 1 {name=l102 lab=VIN}
C {lab_pin.sym} 570 400 0 1 {name=l103 lab=VIN}
T {parallel pull-up} 490 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 400 0 0 {name=MPLS3 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l104 lab=NLS}
C {lab_pin.sym} 680 400 0 0 {name=l105 lab=HIOFF}
C {lab_pin.sym} 720 370 0 1 {name=l106 lab=VIN}
C {lab_pin.sym} 720 400 0 1 {name=l107 lab=VIN}
T {parallel pull-up} 640 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 850 400 0 0 {name=MPLS4 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 870 430 0 1 {name=l108 lab=NLS}
C {lab_pin.sym} 830 400 0 0 {name=l109 lab=HIOFFD}
C {lab_pin.sym} 870 370 0 1 {name=l110 lab=VIN}
C {lab_pin.sym} 870 400 0 1 {name=l111 lab=VIN}
T {parallel pull-up} 790 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 560 0 0 {name=MNLS1 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l112 lab=NLS}
C {lab_pin.sym} 380 560 0 0 {name=l113 lab=INB}
C {lab_pin.sym} 420 590 0 1 {name=l114 lab=LS_S1}
C {lab_pin.sym} 420 560 0 1 {name=l115 lab=VSS}
T {4-high stack} 340 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 560 0 0 {name=MNLS2 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 570 530 0 1 {name=l116 lab=LS_S1}
C {lab_pin.sym} 530 560 0 0 {name=l117 lab=EN}
C {lab_pin.sym} 570 590 0 1 {name=l118 lab=LS_S2}
C {lab_pin.sym} 570 560 0 1 {name=l119 lab=VSS}
T {4-high stack} 490 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 560 0 0 {name=MNLS3 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l120 lab=LS_S2}
C {lab_pin.sym} 680 560 0 0 {name=l121 lab=HIOFF}
C {lab_pin.sym} 720 590 0 1 {name=l122 lab=LS_S3}
C {lab_pin.sym} 720 560 0 1 {name=l123 lab=VSS}
T {4-high stack} 640 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 850 560 0 0 {name=MNLS4 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 870 530 0 1 {name=l124 lab=LS_S3}
C {lab_pin.sym} 830 560 0 0 {name=l125 lab=HIOFFD}
C {lab_pin.sym} 870 590 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 870 560 0 1 {name=l127 lab=VSS}
T {4-high stack} 790 605 0 0 0.2 0.2 {}
T {waits for GHP high and GHN low,
both direct and delayed} 340 700 0 0 0.2 0.2 {}
T {---- low-side taper ----} 1580 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 400 0 0 {name=MPE W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l128 lab=LE}
C {lab_pin.sym} 1580 400 0 0 {name=l129 lab=NLS}
C {lab_pin.sym} 1620 370 0 1 {name=l130 lab=VIN}
C {lab_pin.sym} 1620 400 0 1 {name=l131 lab=VIN}
T {taper 1} 1540 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 560 0 0 {name=MNE W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l132 lab=LE}
C {lab_pin.sym} 1580 560 0 0 {name=l133 lab=NLS}
C {lab_pin.sym} 1620 590 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1620 560 0 1 {name=l135 lab=VSS}
T {half of PMOS width} 1540 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 400 0 0 {name=MPF W=60 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 430 0 1 {name=l136 lab=LF}
C {lab_pin.sym} 1880 400 0 0 {name=l137 lab=LE}
C {lab_pin.sym} 1920 370 0 1 {name=l138 lab=VIN}
C {lab_pin.sym} 1920 400 0 1 {name=l139 lab=VIN}
T {taper 2} 1840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 560 0 0 {name=MNF W=30 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 530 0 1 {name=l140 lab=LF}
C {lab_pin.sym} 1880 560 0 0 {name=l141 lab=LE}
C {lab_pin.sym} 1920 590 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1920 560 0 1 {name=l143 lab=VSS}
T {half of PMOS width} 1840 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 400 0 0 {name=MPGL W=60 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 430 0 1 {name=l144 lab=GL}
C {lab_pin.sym} 2180 400 0 0 {name=l145 lab=LF}
C {lab_pin.sym} 2220 370 0 1 {name=l146 lab=VIN}
C {lab_pin.sym} 2220 400 0 1 {name=l147 lab=VIN}
T {turns Q3 or Q4 on slowly} 2140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 560 0 0 {name=MNGL W=120 L=0.5 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 530 0 1 {name=l148 lab=GL}
C {lab_pin.sym} 2180 560 0 0 {name=l149 lab=LF}
C {lab_pin.sym} 2220 590 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 2220 560 0 1 {name=l151 lab=VSS}
T {fast pull-down turns the
low side off} 2140 605 0 0 0.2 0.2 {}
T {---- off sensing ----} 80 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1000 0 0 {name=MPSL W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 1030 0 1 {name=l152 lab=LOOFF}
C {lab_pin.sym} 80 1000 0 0 {name=l153 lab=GL}
C {lab_pin.sym} 120 970 0 1 {name=l154 lab=VIN}
C {lab_pin.sym} 120 1000 0 1 {name=l155 lab=VIN}
T {weak pull-up} 40 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 1160 0 0 {name=MNSL W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 1130 0 1 {name=l156 lab=LOOFF}
C {lab_pin.sym} 80 1160 0 0 {name=l157 lab=GL}
C {lab_pin.sym} 120 1190 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 120 1160 0 1 {name=l159 lab=VSS}
T {trips near Vth, so GL
must be fully off} 40 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1000 0 0 {name=MPSH W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l160 lab=PHON}
C {lab_pin.sym} 380 1000 0 0 {name=l161 lab=GHP}
C {lab_pin.sym} 420 970 0 1 {name=l162 lab=VIN}
C {lab_pin.sym} 420 1000 0 1 {name=l163 lab=VIN}
T {trips high, so GHP
must be near VIN} 340 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1160 0 0 {name=MNSH W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1130 0 1 {name=l164 lab=PHON}
C {lab_pin.sym} 380 1160 0 0 {name=l165 lab=GHP}
C {lab_pin.sym} 420 1190 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 420 1160 0 1 {name=l167 lab=VSS}
T {weak pull-down} 340 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 1000 0 0 {name=MPNR1 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 1030 0 1 {name=l168 lab=NR_S}
C {lab_pin.sym} 680 1000 0 0 {name=l169 lab=PHON}
C {lab_pin.sym} 720 970 0 1 {name=l170 lab=VIN}
C {lab_pin.sym} 720 1000 0 1 {name=l171 lab=VIN}
T {HIOFF = GHP high and GHN low} 640 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 850 1000 0 0 {name=MPNR2 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 870 1030 0 1 {name=l172 lab=HIOFF}
C {lab_pin.sym} 830 1000 0 0 {name=l173 lab=GHN}
C {lab_pin.sym} 870 970 0 1 {name=l174 lab=NR_S}
C {lab_pin.sym} 870 1000 0 1 {name=l175 lab=VIN}
T {series pull-up} 790 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1160 0 0 {name=MNNR1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 1130 0 1 {name=l176 lab=HIOFF}
C {lab_pin.sym} 680 1160 0 0 {name=l177 lab=PHON}
C {lab_pin.sym} 720 1190 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 720 1160 0 1 {name=l179 lab=VSS}
T {low trip point} 640 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 850 1160 0 0 {name=MNNR2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 870 1130 0 1 {name=l180 lab=HIOFF}
C {lab_pin.sym} 830 1160 0 0 {name=l181 lab=GHN}
C {lab_pin.sym} 870 1190 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 870 1160 0 1 {name=l183 lab=VSS}
T {GHN sensed near Vth} 790 1205 0 0 0.2 0.2 {}
T {---- dead-time delays, slow rise and fast reset ----} 1280 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1000 0 0 {name=MPD11 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 1 {name=l184 lab=LOOFF1}
C {lab_pin.sym} 1280 1000 0 0 {name=l185 lab=LOOFF}
C {lab_pin.sym} 1320 970 0 1 {name=l186 lab=VIN}
C {lab_pin.sym} 1320 1000 0 1 {name=l187 lab=VIN}
T {fast reset} 1240 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1160 0 0 {name=MND11 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 1130 0 1 {name=l188 lab=LOOFF1}
C {lab_pin.sym} 1280 1160 0 0 {name=l189 lab=LOOFF}
C {lab_pin.sym} 1320 1190 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 1320 1160 0 1 {name=l191 lab=VSS}
T {weak pull-down} 1240 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1000 0 0 {name=MPD12 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l192 lab=LOOFFD}
C {lab_pin.sym} 1580 1000 0 0 {name=l193 lab=LOOFF1}
C {lab_pin.sym} 1620 970 0 1 {name=l194 lab=VIN}
C {lab_pin.sym} 1620 1000 0 1 {name=l195 lab=VIN}
T {GL sense path is slower,
so this chain is shorter} 1540 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1160 0 0 {name=MND12 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1130 0 1 {name=l196 lab=LOOFFD}
C {lab_pin.sym} 1580 1160 0 0 {name=l197 lab=LOOFF1}
C {lab_pin.sym} 1620 1190 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 1620 1160 0 1 {name=l199 lab=VSS}
T {fast reset} 1540 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 1000 0 0 {name=MPD21 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 1030 0 1 {name=l200 lab=HIOFF1}
C {lab_pin.sym} 1880 1000 0 0 {name=l201 lab=HIOFF}
C {lab_pin.sym} 1920 970 0 1 {name=l202 lab=VIN}
C {lab_pin.sym} 1920 1000 0 1 {name=l203 lab=VIN}
T {fast reset} 1840 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 1160 0 0 {name=MND21 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 1130 0 1 {name=l204 lab=HIOFF1}
C {lab_pin.sym} 1880 1160 0 0 {name=l205 lab=HIOFF}
C {lab_pin.sym} 1920 1190 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1920 1160 0 1 {name=l207 lab=VSS}
T {weak pull-down} 1840 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1000 0 0 {name=MPD22 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1030 0 1 {name=l208 lab=HIOFFD}
C {lab_pin.sym} 2180 1000 0 0 {name=l209 lab=HIOFF1}
C {lab_pin.sym} 2220 970 0 1 {name=l210 lab=VIN}
C {lab_pin.sym} 2220 1000 0 1 {name=l211 lab=VIN}
T {sets the dead time before GL rises} 2140 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1160 0 0 {name=MND22 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1130 0 1 {name=l212 lab=HIOFFD}
C {lab_pin.sym} 2180 1160 0 0 {name=l213 lab=HIOFF1}
C {lab_pin.sym} 2220 1190 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 2220 1160 0 1 {name=l215 lab=VSS}
T {fast reset} 2140 1205 0 0 0.2 0.2 {}
