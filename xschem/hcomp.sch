v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
hcomp.sch    current and level comparators
============================================} 0 -480 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} 150 -300 0 0 {name=p2 lab=VSS}
C {iopin.sym} 300 -300 0 0 {name=p3 lab=VDD18}
C {ipin.sym} 450 -300 0 0 {name=p4 lab=EN}
C {ipin.sym} 600 -300 0 0 {name=p5 lab=ENB}
C {ipin.sym} 750 -300 0 0 {name=p6 lab=IB}
C {iopin.sym} 900 -300 0 0 {name=p7 lab=ISNS}
C {ipin.sym} 1050 -300 0 0 {name=p8 lab=VOUT}
C {opin.sym} 1200 -300 0 0 {name=p9 lab=H}
C {opin.sym} 1350 -300 0 0 {name=p10 lab=L}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sel=true lab=IB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sel=true lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sel=true lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sel=true lab=VSS}
T {diode, 20 uA in} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MNBX W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sel=true lab=ENB}
C {lab_pin.sym} 320 -30 0 1 {name=l6 sel=true lab=IB}
C {lab_pin.sym} 320 30 0 1 {name=l7 sel=true lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 sel=true lab=VSS}
T {bias line off when disabled} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MPBN W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 sel=true lab=IB}
C {lab_pin.sym} 620 -30 0 1 {name=l10 sel=true lab=pb}
C {lab_pin.sym} 620 30 0 1 {name=l11 sel=true lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 sel=true lab=VSS}
T {20 uA for the PMOS line} 630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MPB W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l13 sel=true lab=pb}
C {lab_pin.sym} 920 -30 0 1 {name=l14 sel=true lab=VIN}
C {lab_pin.sym} 920 30 0 1 {name=l15 sel=true lab=pb}
C {lab_pin.sym} 920 0 0 1 {name=l16 sel=true lab=VIN}
T {PMOS bias diode} 930 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPBX W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sel=true lab=EN}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 sel=true lab=VIN}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sel=true lab=pb}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sel=true lab=VIN}
T {PMOS line off when disabled} 1230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MTP W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sel=true lab=ENB}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 sel=true lab=VIN}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sel=true lab=tt1}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sel=true lab=VIN}
T {switch, 60 ohm} 1530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=RT1 L=5.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l25 sel=true lab=tt1}
C {lab_pin.sym} 1800 30 0 0 {name=l26 sel=true lab=ISNS}
C {lab_pin.sym} 1780 0 0 0 {name=l27 sel=true lab=VSS}
T {6.6 k, Thevenin 3.3 k at VIN/2} 1830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 0 0 0 {name=RT2 L=5.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l28 sel=true lab=ISNS}
C {lab_pin.sym} 2100 30 0 0 {name=l29 sel=true lab=tt2}
C {lab_pin.sym} 2080 0 0 0 {name=l30 sel=true lab=VSS}
T {6.6 k, linear over +-16 mA} 2130 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=MTN W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l31 sel=true lab=EN}
C {lab_pin.sym} 20 220 0 1 {name=l32 sel=true lab=tt2}
C {lab_pin.sym} 20 280 0 1 {name=l33 sel=true lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l34 sel=true lab=VSS}
T {switch, 60 ohm} 30 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 250 0 0 {name=MSP W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l35 sel=true lab=ENB}
C {lab_pin.sym} 320 220 0 1 {name=l36 sel=true lab=VIN}
C {lab_pin.sym} 320 280 0 1 {name=l37 sel=true lab=s0}
C {lab_pin.sym} 320 250 0 1 {name=l38 sel=true lab=VIN}
T {string switch} 330 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 250 0 0 {name=RS1 L=76.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 0 {name=l39 sel=true lab=s0}
C {lab_pin.sym} 600 280 0 0 {name=l40 sel=true lab=thh}
C {lab_pin.sym} 580 250 0 0 {name=l41 sel=true lab=VSS}
T {0.58 VIN tap, +80 uA into 3.3 k} 630 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 250 0 0 {name=RS2 L=14.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 220 0 0 {name=l42 sel=true lab=thh}
C {lab_pin.sym} 900 280 0 0 {name=l43 sel=true lab=tlh}
C {lab_pin.sym} 880 250 0 0 {name=l44 sel=true lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 250 0 0 {name=RS3 L=0.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 220 0 0 {name=l45 sel=true lab=tlh}
C {lab_pin.sym} 1200 280 0 0 {name=l46 sel=true lab=tll}
C {lab_pin.sym} 1180 250 0 0 {name=l47 sel=true lab=VSS}
T {about 30 mV for level select} 1230 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 250 0 0 {name=RS4 L=14.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 220 0 0 {name=l48 sel=true lab=tll}
C {lab_pin.sym} 1500 280 0 0 {name=l49 sel=true lab=thl}
C {lab_pin.sym} 1480 250 0 0 {name=l50 sel=true lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 250 0 0 {name=RS5 L=76.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 220 0 0 {name=l51 sel=true lab=thl}
C {lab_pin.sym} 1800 280 0 0 {name=l52 sel=true lab=s5}
C {lab_pin.sym} 1780 250 0 0 {name=l53 sel=true lab=VSS}
T {0.42 VIN tap, -80 uA into 3.3 k} 1830 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 250 0 0 {name=MSN W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2080 250 0 0 {name=l54 sel=true lab=EN}
C {lab_pin.sym} 2120 220 0 1 {name=l55 sel=true lab=s5}
C {lab_pin.sym} 2120 280 0 1 {name=l56 sel=true lab=VSS}
C {lab_pin.sym} 2120 250 0 1 {name=l57 sel=true lab=VSS}
T {string switch} 2130 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CT1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l58 sel=true lab=thh}
C {lab_pin.sym} 0 530 0 0 {name=l59 sel=true lab=VSS}
T {tap bypass against kickback} 30 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=CT2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l60 sel=true lab=tlh}
C {lab_pin.sym} 300 530 0 0 {name=l61 sel=true lab=VSS}
T {tap bypass against kickback} 330 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=CT3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l62 sel=true lab=tll}
C {lab_pin.sym} 600 530 0 0 {name=l63 sel=true lab=VSS}
T {tap bypass against kickback} 630 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=CT4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=l64 sel=true lab=thl}
C {lab_pin.sym} 900 530 0 0 {name=l65 sel=true lab=VSS}
T {tap bypass against kickback} 930 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 500 0 0 {name=MA1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l66 sel=true lab=thh}
C {lab_pin.sym} 1220 470 0 1 {name=l67 sel=true lab=a1}
C {lab_pin.sym} 1220 530 0 1 {name=l68 sel=true lab=at}
C {lab_pin.sym} 1220 500 0 1 {name=l69 sel=true lab=VSS}
T {pair, high common mode} 1230 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 500 0 0 {name=MA2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l70 sel=true lab=ISNS}
C {lab_pin.sym} 1520 470 0 1 {name=l71 sel=true lab=ao1}
C {lab_pin.sym} 1520 530 0 1 {name=l72 sel=true lab=at}
C {lab_pin.sym} 1520 500 0 1 {name=l73 sel=true lab=VSS}
T {pair, high common mode} 1530 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 500 0 0 {name=MAT W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 500 0 0 {name=l74 sel=true lab=IB}
C {lab_pin.sym} 1820 470 0 1 {name=l75 sel=true lab=at}
C {lab_pin.sym} 1820 530 0 1 {name=l76 sel=true lab=VSS}
C {lab_pin.sym} 1820 500 0 1 {name=l77 sel=true lab=VSS}
T {tail 20 uA} 1830 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 500 0 0 {name=MA3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2080 500 0 0 {name=l78 sel=true lab=a1}
C {lab_pin.sym} 2120 470 0 1 {name=l79 sel=true lab=VIN}
C {lab_pin.sym} 2120 530 0 1 {name=l80 sel=true lab=a1}
C {lab_pin.sym} 2120 500 0 1 {name=l81 sel=true lab=VIN}
T {mirror load} 2130 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 750 0 0 {name=MA4 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l82 sel=true lab=a1}
C {lab_pin.sym} 20 720 0 1 {name=l83 sel=true lab=VIN}
C {lab_pin.sym} 20 780 0 1 {name=l84 sel=true lab=ao1}
C {lab_pin.sym} 20 750 0 1 {name=l85 sel=true lab=VIN}
T {mirror load} 30 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 750 0 0 {name=MA5 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l86 sel=true lab=ao1}
C {lab_pin.sym} 320 720 0 1 {name=l87 sel=true lab=VIN}
C {lab_pin.sym} 320 780 0 1 {name=l88 sel=true lab=set}
C {lab_pin.sym} 320 750 0 1 {name=l89 sel=true lab=VIN}
T {second stage} 330 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 750 0 0 {name=MA6 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l90 sel=true lab=IB}
C {lab_pin.sym} 620 720 0 1 {name=l91 sel=true lab=set}
C {lab_pin.sym} 620 780 0 1 {name=l92 sel=true lab=VSS}
C {lab_pin.sym} 620 750 0 1 {name=l93 sel=true lab=VSS}
T {second stage load 20 uA} 630 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 750 0 0 {name=MAX1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 750 0 0 {name=l94 sel=true lab=EN}
C {lab_pin.sym} 920 720 0 1 {name=l95 sel=true lab=VIN}
C {lab_pin.sym} 920 780 0 1 {name=l96 sel=true lab=ao1}
C {lab_pin.sym} 920 750 0 1 {name=l97 sel=true lab=VIN}
T {hold off when disabled} 930 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 750 0 0 {name=MAX2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l98 sel=true lab=ENB}
C {lab_pin.sym} 1220 720 0 1 {name=l99 sel=true lab=set}
C {lab_pin.sym} 1220 780 0 1 {name=l100 sel=true lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l101 sel=true lab=VSS}
T {hold low when disabled} 1230 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 750 0 0 {name=MB1 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l102 sel=true lab=ISNS}
C {lab_pin.sym} 1520 720 0 1 {name=l103 sel=true lab=bt}
C {lab_pin.sym} 1520 780 0 1 {name=l104 sel=true lab=b1}
C {lab_pin.sym} 1520 750 0 1 {name=l105 sel=true lab=VIN}
T {pair, low common mode} 1530 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 750 0 0 {name=MB2 W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 750 0 0 {name=l106 sel=true lab=thl}
C {lab_pin.sym} 1820 720 0 1 {name=l107 sel=true lab=bt}
C {lab_pin.sym} 1820 780 0 1 {name=l108 sel=true lab=bo1}
C {lab_pin.sym} 1820 750 0 1 {name=l109 sel=true lab=VIN}
T {pair, low common mode} 1830 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 750 0 0 {name=MBT W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2080 750 0 0 {name=l110 sel=true lab=pb}
C {lab_pin.sym} 2120 720 0 1 {name=l111 sel=true lab=VIN}
C {lab_pin.sym} 2120 780 0 1 {name=l112 sel=true lab=bt}
C {lab_pin.sym} 2120 750 0 1 {name=l113 sel=true lab=VIN}
T {tail 20 uA} 2130 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MB3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l114 sel=true lab=b1}
C {lab_pin.sym} 20 970 0 1 {name=l115 sel=true lab=b1}
C {lab_pin.sym} 20 1030 0 1 {name=l116 sel=true lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l117 sel=true lab=VSS}
T {mirror load} 30 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1000 0 0 {name=MB4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l118 sel=true lab=b1}
C {lab_pin.sym} 320 970 0 1 {name=l119 sel=true lab=bo1}
C {lab_pin.sym} 320 1030 0 1 {name=l120 sel=true lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l121 sel=true lab=VSS}
T {mirror load} 330 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1000 0 0 {name=MB5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l122 sel=true lab=bo1}
C {lab_pin.sym} 620 970 0 1 {name=l123 sel=true lab=rst}
C {lab_pin.sym} 620 1030 0 1 {name=l124 sel=true lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=l125 sel=true lab=VSS}
T {second stage} 630 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1000 0 0 {name=MB6 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 1000 0 0 {name=l126 sel=true lab=pb}
C {lab_pin.sym} 920 970 0 1 {name=l127 sel=true lab=VIN}
C {lab_pin.sym} 920 1030 0 1 {name=l128 sel=true lab=rst}
C {lab_pin.sym} 920 1000 0 1 {name=l129 sel=true lab=VIN}
T {second stage load 20 uA} 930 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1000 0 0 {name=MBX1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l130 sel=true lab=ENB}
C {lab_pin.sym} 1220 970 0 1 {name=l131 sel=true lab=bo1}
C {lab_pin.sym} 1220 1030 0 1 {name=l132 sel=true lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l133 sel=true lab=VSS}
T {hold off when disabled} 1230 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1000 0 0 {name=MBX2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 1000 0 0 {name=l134 sel=true lab=EN}
C {lab_pin.sym} 1520 970 0 1 {name=l135 sel=true lab=VIN}
C {lab_pin.sym} 1520 1030 0 1 {name=l136 sel=true lab=rst}
C {lab_pin.sym} 1520 1000 0 1 {name=l137 sel=true lab=VIN}
T {hold high when disabled} 1530 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1000 0 0 {name=MH1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l138 sel=true lab=rst}
C {lab_pin.sym} 1820 970 0 1 {name=l139 sel=true lab=VIN}
C {lab_pin.sym} 1820 1030 0 1 {name=l140 sel=true lab=hq1}
C {lab_pin.sym} 1820 1000 0 1 {name=l141 sel=true lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1000 0 0 {name=MH2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2080 1000 0 0 {name=l142 sel=true lab=qb}
C {lab_pin.sym} 2120 970 0 1 {name=l143 sel=true lab=hq1}
C {lab_pin.sym} 2120 1030 0 1 {name=l144 sel=true lab=q}
C {lab_pin.sym} 2120 1000 0 1 {name=l145 sel=true lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1250 0 0 {name=MH3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1250 0 0 {name=l146 sel=true lab=rst}
C {lab_pin.sym} 20 1220 0 1 {name=l147 sel=true lab=q}
C {lab_pin.sym} 20 1280 0 1 {name=l148 sel=true lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l149 sel=true lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1250 0 0 {name=MH4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1250 0 0 {name=l150 sel=true lab=qb}
C {lab_pin.sym} 320 1220 0 1 {name=l151 sel=true lab=q}
C {lab_pin.sym} 320 1280 0 1 {name=l152 sel=true lab=VSS}
C {lab_pin.sym} 320 1250 0 1 {name=l153 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1250 0 0 {name=MH5 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1250 0 0 {name=l154 sel=true lab=set}
C {lab_pin.sym} 620 1220 0 1 {name=l155 sel=true lab=VIN}
C {lab_pin.sym} 620 1280 0 1 {name=l156 sel=true lab=hq2}
C {lab_pin.sym} 620 1250 0 1 {name=l157 sel=true lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1250 0 0 {name=MH6 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 1250 0 0 {name=l158 sel=true lab=q}
C {lab_pin.sym} 920 1220 0 1 {name=l159 sel=true lab=hq2}
C {lab_pin.sym} 920 1280 0 1 {name=l160 sel=true lab=qb}
C {lab_pin.sym} 920 1250 0 1 {name=l161 sel=true lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1250 0 0 {name=MH7 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1250 0 0 {name=l162 sel=true lab=set}
C {lab_pin.sym} 1220 1220 0 1 {name=l163 sel=true lab=qb}
C {lab_pin.sym} 1220 1280 0 1 {name=l164 sel=true lab=VSS}
C {lab_pin.sym} 1220 1250 0 1 {name=l165 sel=true lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1250 0 0 {name=MH8 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 1250 0 0 {name=l166 sel=true lab=q}
C {lab_pin.sym} 1520 1220 0 1 {name=l167 sel=true lab=qb}
C {lab_pin.sym} 1520 1280 0 1 {name=l168 sel=true lab=VSS}
C {lab_pin.sym} 1520 1250 0 1 {name=l169 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1250 0 0 {name=MH9 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 1250 0 0 {name=l170 sel=true lab=qb}
C {lab_pin.sym} 1820 1220 0 1 {name=l171 sel=true lab=VDD18}
C {lab_pin.sym} 1820 1280 0 1 {name=l172 sel=true lab=H}
C {lab_pin.sym} 1820 1250 0 1 {name=l173 sel=true lab=VDD18}
T {down-shift to VDD18} 1830 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1250 0 0 {name=MH10 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2080 1250 0 0 {name=l174 sel=true lab=qb}
C {lab_pin.sym} 2120 1220 0 1 {name=l175 sel=true lab=H}
C {lab_pin.sym} 2120 1280 0 1 {name=l176 sel=true lab=VSS}
C {lab_pin.sym} 2120 1250 0 1 {name=l177 sel=true lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=MC1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l178 sel=true lab=tlh}
C {lab_pin.sym} 20 1470 0 1 {name=l179 sel=true lab=c1}
C {lab_pin.sym} 20 1530 0 1 {name=l180 sel=true lab=cs1}
C {lab_pin.sym} 20 1500 0 1 {name=l181 sel=true lab=VSS}
T {pair} 30 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1500 0 0 {name=MC2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1500 0 0 {name=l182 sel=true lab=VOUT}
C {lab_pin.sym} 320 1470 0 1 {name=l183 sel=true lab=co1}
C {lab_pin.sym} 320 1530 0 1 {name=l184 sel=true lab=cs2}
C {lab_pin.sym} 320 1500 0 1 {name=l185 sel=true lab=VSS}
T {pair} 330 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1500 0 0 {name=MCT W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=l186 sel=true lab=IB}
C {lab_pin.sym} 620 1470 0 1 {name=l187 sel=true lab=ct}
C {lab_pin.sym} 620 1530 0 1 {name=l188 sel=true lab=VSS}
C {lab_pin.sym} 620 1500 0 1 {name=l189 sel=true lab=VSS}
T {tail 20 uA} 630 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1500 0 0 {name=MC3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 1500 0 0 {name=l190 sel=true lab=c1}
C {lab_pin.sym} 920 1470 0 1 {name=l191 sel=true lab=VIN}
C {lab_pin.sym} 920 1530 0 1 {name=l192 sel=true lab=c1}
C {lab_pin.sym} 920 1500 0 1 {name=l193 sel=true lab=VIN}
T {mirror load} 930 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1500 0 0 {name=MC4 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l194 sel=true lab=c1}
C {lab_pin.sym} 1220 1470 0 1 {name=l195 sel=true lab=VIN}
C {lab_pin.sym} 1220 1530 0 1 {name=l196 sel=true lab=co1}
C {lab_pin.sym} 1220 1500 0 1 {name=l197 sel=true lab=VIN}
T {mirror load} 1230 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1500 0 0 {name=MC5 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 1500 0 0 {name=l198 sel=true lab=co1}
C {lab_pin.sym} 1520 1470 0 1 {name=l199 sel=true lab=VIN}
C {lab_pin.sym} 1520 1530 0 1 {name=l200 sel=true lab=lset}
C {lab_pin.sym} 1520 1500 0 1 {name=l201 sel=true lab=VIN}
T {second stage} 1530 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1500 0 0 {name=MC6 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 1500 0 0 {name=l202 sel=true lab=IB}
C {lab_pin.sym} 1820 1470 0 1 {name=l203 sel=true lab=lset}
C {lab_pin.sym} 1820 1530 0 1 {name=l204 sel=true lab=VSS}
C {lab_pin.sym} 1820 1500 0 1 {name=l205 sel=true lab=VSS}
T {second stage load} 1830 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1500 0 0 {name=MCX1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2080 1500 0 0 {name=l206 sel=true lab=EN}
C {lab_pin.sym} 2120 1470 0 1 {name=l207 sel=true lab=VIN}
C {lab_pin.sym} 2120 1530 0 1 {name=l208 sel=true lab=co1}
C {lab_pin.sym} 2120 1500 0 1 {name=l209 sel=true lab=VIN}
T {hold off when disabled} 2130 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1750 0 0 {name=MCX2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1750 0 0 {name=l210 sel=true lab=ENB}
C {lab_pin.sym} 20 1720 0 1 {name=l211 sel=true lab=lset}
C {lab_pin.sym} 20 1780 0 1 {name=l212 sel=true lab=VSS}
C {lab_pin.sym} 20 1750 0 1 {name=l213 sel=true lab=VSS}
T {hold low when disabled} 30 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1750 0 0 {name=MD1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 1750 0 0 {name=l214 sel=true lab=VOUT}
C {lab_pin.sym} 320 1720 0 1 {name=l215 sel=true lab=d1}
C {lab_pin.sym} 320 1780 0 1 {name=l216 sel=true lab=ds1}
C {lab_pin.sym} 320 1750 0 1 {name=l217 sel=true lab=VSS}
T {pair} 330 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1750 0 0 {name=MD2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 1750 0 0 {name=l218 sel=true lab=tll}
C {lab_pin.sym} 620 1720 0 1 {name=l219 sel=true lab=do1}
C {lab_pin.sym} 620 1780 0 1 {name=l220 sel=true lab=ds2}
C {lab_pin.sym} 620 1750 0 1 {name=l221 sel=true lab=VSS}
T {pair} 630 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1750 0 0 {name=MDT W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 1750 0 0 {name=l222 sel=true lab=IB}
C {lab_pin.sym} 920 1720 0 1 {name=l223 sel=true lab=dt}
C {lab_pin.sym} 920 1780 0 1 {name=l224 sel=true lab=VSS}
C {lab_pin.sym} 920 1750 0 1 {name=l225 sel=true lab=VSS}
T {tail 20 uA} 930 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1750 0 0 {name=MD3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 1750 0 0 {name=l226 sel=true lab=d1}
C {lab_pin.sym} 1220 1720 0 1 {name=l227 sel=true lab=VIN}
C {lab_pin.sym} 1220 1780 0 1 {name=l228 sel=true lab=d1}
C {lab_pin.sym} 1220 1750 0 1 {name=l229 sel=true lab=VIN}
T {mirror load} 1230 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1750 0 0 {name=MD4 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 1750 0 0 {name=l230 sel=true lab=d1}
C {lab_pin.sym} 1520 1720 0 1 {name=l231 sel=true lab=VIN}
C {lab_pin.sym} 1520 1780 0 1 {name=l232 sel=true lab=do1}
C {lab_pin.sym} 1520 1750 0 1 {name=l233 sel=true lab=VIN}
T {mirror load} 1530 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1750 0 0 {name=MD5 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 1750 0 0 {name=l234 sel=true lab=do1}
C {lab_pin.sym} 1820 1720 0 1 {name=l235 sel=true lab=VIN}
C {lab_pin.sym} 1820 1780 0 1 {name=l236 sel=true lab=lrst}
C {lab_pin.sym} 1820 1750 0 1 {name=l237 sel=true lab=VIN}
T {second stage} 1830 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1750 0 0 {name=MD6 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2080 1750 0 0 {name=l238 sel=true lab=IB}
C {lab_pin.sym} 2120 1720 0 1 {name=l239 sel=true lab=lrst}
C {lab_pin.sym} 2120 1780 0 1 {name=l240 sel=true lab=VSS}
C {lab_pin.sym} 2120 1750 0 1 {name=l241 sel=true lab=VSS}
T {second stage load} 2130 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2000 0 0 {name=MDX1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l242 sel=true lab=EN}
C {lab_pin.sym} 20 1970 0 1 {name=l243 sel=true lab=VIN}
C {lab_pin.sym} 20 2030 0 1 {name=l244 sel=true lab=do1}
C {lab_pin.sym} 20 2000 0 1 {name=l245 sel=true lab=VIN}
T {hold off when disabled} 30 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2000 0 0 {name=MDX2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2000 0 0 {name=l246 sel=true lab=ENB}
C {lab_pin.sym} 320 1970 0 1 {name=l247 sel=true lab=lrst}
C {lab_pin.sym} 320 2030 0 1 {name=l248 sel=true lab=VSS}
C {lab_pin.sym} 320 2000 0 1 {name=l249 sel=true lab=VSS}
T {hold low when disabled} 330 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2000 0 0 {name=ML1 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 2000 0 0 {name=l250 sel=true lab=lrst}
C {lab_pin.sym} 620 1970 0 1 {name=l251 sel=true lab=VIN}
C {lab_pin.sym} 620 2030 0 1 {name=l252 sel=true lab=lq1}
C {lab_pin.sym} 620 2000 0 1 {name=l253 sel=true lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2000 0 0 {name=ML2 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 2000 0 0 {name=l254 sel=true lab=ENB}
C {lab_pin.sym} 920 1970 0 1 {name=l255 sel=true lab=lq1}
C {lab_pin.sym} 920 2030 0 1 {name=l256 sel=true lab=lq2}
C {lab_pin.sym} 920 2000 0 1 {name=l257 sel=true lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2000 0 0 {name=ML3 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 2000 0 0 {name=l258 sel=true lab=lqb}
C {lab_pin.sym} 1220 1970 0 1 {name=l259 sel=true lab=lq2}
C {lab_pin.sym} 1220 2030 0 1 {name=l260 sel=true lab=lq}
C {lab_pin.sym} 1220 2000 0 1 {name=l261 sel=true lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 2000 0 0 {name=ML4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 2000 0 0 {name=l262 sel=true lab=lrst}
C {lab_pin.sym} 1520 1970 0 1 {name=l263 sel=true lab=lq}
C {lab_pin.sym} 1520 2030 0 1 {name=l264 sel=true lab=VSS}
C {lab_pin.sym} 1520 2000 0 1 {name=l265 sel=true lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2000 0 0 {name=ML5 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 2000 0 0 {name=l266 sel=true lab=ENB}
C {lab_pin.sym} 1820 1970 0 1 {name=l267 sel=true lab=lq}
C {lab_pin.sym} 1820 2030 0 1 {name=l268 sel=true lab=VSS}
C {lab_pin.sym} 1820 2000 0 1 {name=l269 sel=true lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 2000 0 0 {name=ML6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2080 2000 0 0 {name=l270 sel=true lab=lqb}
C {lab_pin.sym} 2120 1970 0 1 {name=l271 sel=true lab=lq}
C {lab_pin.sym} 2120 2030 0 1 {name=l272 sel=true lab=VSS}
C {lab_pin.sym} 2120 2000 0 1 {name=l273 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2250 0 0 {name=ML7 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 2250 0 0 {name=l274 sel=true lab=lset}
C {lab_pin.sym} 20 2220 0 1 {name=l275 sel=true lab=VIN}
C {lab_pin.sym} 20 2280 0 1 {name=l276 sel=true lab=lq3}
C {lab_pin.sym} 20 2250 0 1 {name=l277 sel=true lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2250 0 0 {name=ML8 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2250 0 0 {name=l278 sel=true lab=lq}
C {lab_pin.sym} 320 2220 0 1 {name=l279 sel=true lab=lq3}
C {lab_pin.sym} 320 2280 0 1 {name=l280 sel=true lab=lqb}
C {lab_pin.sym} 320 2250 0 1 {name=l281 sel=true lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2250 0 0 {name=ML9 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 2250 0 0 {name=l282 sel=true lab=lset}
C {lab_pin.sym} 620 2220 0 1 {name=l283 sel=true lab=lqb}
C {lab_pin.sym} 620 2280 0 1 {name=l284 sel=true lab=VSS}
C {lab_pin.sym} 620 2250 0 1 {name=l285 sel=true lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 2250 0 0 {name=ML10 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 2250 0 0 {name=l286 sel=true lab=lq}
C {lab_pin.sym} 920 2220 0 1 {name=l287 sel=true lab=lqb}
C {lab_pin.sym} 920 2280 0 1 {name=l288 sel=true lab=VSS}
C {lab_pin.sym} 920 2250 0 1 {name=l289 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2250 0 0 {name=ML11 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 2250 0 0 {name=l290 sel=true lab=lqb}
C {lab_pin.sym} 1220 2220 0 1 {name=l291 sel=true lab=VDD18}
C {lab_pin.sym} 1220 2280 0 1 {name=l292 sel=true lab=L}
C {lab_pin.sym} 1220 2250 0 1 {name=l293 sel=true lab=VDD18}
T {down-shift to VDD18} 1230 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 2250 0 0 {name=ML12 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 2250 0 0 {name=l294 sel=true lab=lqb}
C {lab_pin.sym} 1520 2220 0 1 {name=l295 sel=true lab=L}
C {lab_pin.sym} 1520 2280 0 1 {name=l296 sel=true lab=VSS}
C {lab_pin.sym} 1520 2250 0 1 {name=l297 sel=true lab=VSS}
C {capa.sym} 1800 2250 0 0 {name=CW1 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 2220 0 0 {name=l298 sel=true lab=ISNS}
C {lab_pin.sym} 1800 2280 0 0 {name=l299 sel=true lab=VSS}
T {sense line from the replicas} 1830 2290 0 0 0.2 0.2 {}
T {mean current of the amplifier, moving the level-select threshold} 0 2390 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2500 0 0 {name=RF1 L=95 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2470 0 0 {name=l300 sel=true lab=ISNS}
C {lab_pin.sym} 0 2530 0 0 {name=l301 sel=true lab=im1}
C {lab_pin.sym} -20 2500 0 0 {name=l302 sel=true lab=VSS}
T {100 k, 250 ns with 2.5 pF} 30 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2500 0 0 {name=CF1 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 2470 0 0 {name=l303 sel=true lab=im1}
C {lab_pin.sym} 300 2530 0 0 {name=l304 sel=true lab=VSS}
T {2.5 pF} 330 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 2500 0 0 {name=RF2 L=95 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 2470 0 0 {name=l305 sel=true lab=im1}
C {lab_pin.sym} 600 2530 0 0 {name=l306 sel=true lab=imean}
C {lab_pin.sym} 580 2500 0 0 {name=l307 sel=true lab=VSS}
T {second section, 5 MHz down 60 times} 630 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2500 0 0 {name=CF2 model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 2470 0 0 {name=l308 sel=true lab=imean}
C {lab_pin.sym} 900 2530 0 0 {name=l309 sel=true lab=VSS}
T {2.5 pF} 930 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2750 0 0 {name=MC1B W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 2750 0 0 {name=l310 sel=true lab=tlh}
C {lab_pin.sym} 20 2720 0 1 {name=l311 sel=true lab=c1}
C {lab_pin.sym} 20 2780 0 1 {name=l312 sel=true lab=cs3}
C {lab_pin.sym} 20 2750 0 1 {name=l313 sel=true lab=VSS}
T {mean pair, 66 mV/mA} 30 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2750 0 0 {name=MC2B W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 2750 0 0 {name=l314 sel=true lab=imean}
C {lab_pin.sym} 320 2720 0 1 {name=l315 sel=true lab=co1}
C {lab_pin.sym} 320 2780 0 1 {name=l316 sel=true lab=cs4}
C {lab_pin.sym} 320 2750 0 1 {name=l317 sel=true lab=VSS}
T {mean pair, 66 mV/mA} 330 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2750 0 0 {name=MCTB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 2750 0 0 {name=l318 sel=true lab=IB}
C {lab_pin.sym} 620 2720 0 1 {name=l319 sel=true lab=ctb}
C {lab_pin.sym} 620 2780 0 1 {name=l320 sel=true lab=VSS}
C {lab_pin.sym} 620 2750 0 1 {name=l321 sel=true lab=VSS}
T {tail 20 uA, equal weight} 630 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 2750 0 0 {name=MD1B W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 2750 0 0 {name=l322 sel=true lab=imean}
C {lab_pin.sym} 920 2720 0 1 {name=l323 sel=true lab=d1}
C {lab_pin.sym} 920 2780 0 1 {name=l324 sel=true lab=ds3}
C {lab_pin.sym} 920 2750 0 1 {name=l325 sel=true lab=VSS}
T {mean pair, 66 mV/mA} 930 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2750 0 0 {name=MD2B W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 2750 0 0 {name=l326 sel=true lab=tll}
C {lab_pin.sym} 1220 2720 0 1 {name=l327 sel=true lab=do1}
C {lab_pin.sym} 1220 2780 0 1 {name=l328 sel=true lab=ds4}
C {lab_pin.sym} 1220 2750 0 1 {name=l329 sel=true lab=VSS}
T {mean pair, 66 mV/mA} 1230 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 2750 0 0 {name=MDTB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 2750 0 0 {name=l330 sel=true lab=IB}
C {lab_pin.sym} 1520 2720 0 1 {name=l331 sel=true lab=dtb}
C {lab_pin.sym} 1520 2780 0 1 {name=l332 sel=true lab=VSS}
C {lab_pin.sym} 1520 2750 0 1 {name=l333 sel=true lab=VSS}
T {tail 20 uA, equal weight} 1530 2790 0 0 0.2 0.2 {}
T {source degeneration: 75 k on the VOUT pair and 50 k on the mean pair weigh the mean 1.5 times, and VOUT still overrides a mean pair at its limit} 0 2890 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3000 0 0 {name=RDC1 L=71.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 0 {name=l334 sel=true lab=cs1}
C {lab_pin.sym} 0 3030 0 0 {name=l335 sel=true lab=ct}
C {lab_pin.sym} -20 3000 0 0 {name=l336 sel=true lab=VSS}
T {75 k, 0.75 V at 10 uA} 30 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 3000 0 0 {name=RDC2 L=71.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 2970 0 0 {name=l337 sel=true lab=cs2}
C {lab_pin.sym} 300 3030 0 0 {name=l338 sel=true lab=ct}
C {lab_pin.sym} 280 3000 0 0 {name=l339 sel=true lab=VSS}
T {75 k, 0.75 V at 10 uA} 330 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 3000 0 0 {name=RDC3 L=47.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 2970 0 0 {name=l340 sel=true lab=cs3}
C {lab_pin.sym} 600 3030 0 0 {name=l341 sel=true lab=ctb}
C {lab_pin.sym} 580 3000 0 0 {name=l342 sel=true lab=VSS}
T {50 k, 0.5 V at 10 uA} 630 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 3000 0 0 {name=RDC4 L=47.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 2970 0 0 {name=l343 sel=true lab=cs4}
C {lab_pin.sym} 900 3030 0 0 {name=l344 sel=true lab=ctb}
C {lab_pin.sym} 880 3000 0 0 {name=l345 sel=true lab=VSS}
T {50 k, 0.5 V at 10 uA} 930 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3000 0 0 {name=RDD1 L=71.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l346 sel=true lab=ds1}
C {lab_pin.sym} 1200 3030 0 0 {name=l347 sel=true lab=dt}
C {lab_pin.sym} 1180 3000 0 0 {name=l348 sel=true lab=VSS}
T {75 k, 0.75 V at 10 uA} 1230 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 3000 0 0 {name=RDD2 L=71.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2970 0 0 {name=l349 sel=true lab=ds2}
C {lab_pin.sym} 1500 3030 0 0 {name=l350 sel=true lab=dt}
C {lab_pin.sym} 1480 3000 0 0 {name=l351 sel=true lab=VSS}
T {75 k, 0.75 V at 10 uA} 1530 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 3000 0 0 {name=RDD3 L=47.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 2970 0 0 {name=l352 sel=true lab=ds3}
C {lab_pin.sym} 1800 3030 0 0 {name=l353 sel=true lab=dtb}
C {lab_pin.sym} 1780 3000 0 0 {name=l354 sel=true lab=VSS}
T {50 k, 0.5 V at 10 uA} 1830 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 3000 0 0 {name=RDD4 L=47.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 2970 0 0 {name=l355 sel=true lab=ds4}
C {lab_pin.sym} 2100 3030 0 0 {name=l356 sel=true lab=dtb}
C {lab_pin.sym} 2080 3000 0 0 {name=l357 sel=true lab=VSS}
T {50 k, 0.5 V at 10 uA} 2130 3040 0 0 0.2 0.2 {}
