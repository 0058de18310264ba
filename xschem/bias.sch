v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
bias.sch    constant-gm bias with start-up
============================================} 0 -480 0 0 0.4 0.4 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} 150 -300 0 0 {name=p2 lab=VSS}
C {iopin.sym} 300 -300 0 0 {name=p3 lab=VDD18}
C {ipin.sym} 450 -300 0 0 {name=p4 lab=EN}
C {ipin.sym} 600 -300 0 0 {name=p5 lab=ENB}
C {opin.sym} 750 -300 0 0 {name=p6 lab=RDY}
C {opin.sym} 900 -300 0 0 {name=p7 lab=IBLA}
C {opin.sym} 1050 -300 0 0 {name=p8 lab=IBHC}
C {opin.sym} 1200 -300 0 0 {name=p9 lab=IBFC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sel=true lab=ng}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sel=true lab=ng}
C {lab_pin.sym} 20 30 0 1 {name=l3 sel=true lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sel=true lab=VSS}
T {diode, 10 uA} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sel=true lab=ng}
C {lab_pin.sym} 320 -30 0 1 {name=l6 sel=true lab=pg}
C {lab_pin.sym} 320 30 0 1 {name=l7 sel=true lab=rs}
C {lab_pin.sym} 320 0 0 1 {name=l8 sel=true lab=VSS}
T {K = 4 against M1} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R1 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sel=true lab=rs}
C {lab_pin.sym} 600 30 0 0 {name=l10 sel=true lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 sel=true lab=VSS}
T {sets 20 uA out at tt} 630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=M3 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l12 sel=true lab=pg}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sel=true lab=VIN}
C {lab_pin.sym} 920 30 0 1 {name=l14 sel=true lab=pg}
C {lab_pin.sym} 920 0 0 1 {name=l15 sel=true lab=VIN}
T {core mirror, long L} 930 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M4 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sel=true lab=pg}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sel=true lab=VIN}
C {lab_pin.sym} 1220 30 0 1 {name=l18 sel=true lab=ng}
C {lab_pin.sym} 1220 0 0 1 {name=l19 sel=true lab=VIN}
T {core mirror, long L} 1230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MO1 W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l20 sel=true lab=pg}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sel=true lab=VIN}
C {lab_pin.sym} 1520 30 0 1 {name=l22 sel=true lab=IBLA}
C {lab_pin.sym} 1520 0 0 1 {name=l23 sel=true lab=VIN}
T {2x core, amplifier} 1530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MO2 W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l24 sel=true lab=pg}
C {lab_pin.sym} 1820 -30 0 1 {name=l25 sel=true lab=VIN}
C {lab_pin.sym} 1820 30 0 1 {name=l26 sel=true lab=IBHC}
C {lab_pin.sym} 1820 0 0 1 {name=l27 sel=true lab=VIN}
T {2x core, comparator} 1830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=MO3 W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l28 sel=true lab=pg}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 sel=true lab=VIN}
C {lab_pin.sym} 2120 30 0 1 {name=l30 sel=true lab=IBFC}
C {lab_pin.sym} 2120 0 0 1 {name=l31 sel=true lab=VIN}
T {2x core, precharge} 2130 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 250 0 0 {name=MEN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l32 sel=true lab=EN}
C {lab_pin.sym} 20 220 0 1 {name=l33 sel=true lab=VIN}
C {lab_pin.sym} 20 280 0 1 {name=l34 sel=true lab=pg}
C {lab_pin.sym} 20 250 0 1 {name=l35 sel=true lab=VIN}
T {mirror off when disabled} 30 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 250 0 0 {name=MEN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l36 sel=true lab=ENB}
C {lab_pin.sym} 320 220 0 1 {name=l37 sel=true lab=ng}
C {lab_pin.sym} 320 280 0 1 {name=l38 sel=true lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l39 sel=true lab=VSS}
T {core off when disabled} 330 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 250 0 0 {name=MSP W=1 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l40 sel=true lab=ENB}
C {lab_pin.sym} 620 220 0 1 {name=l41 sel=true lab=VIN}
C {lab_pin.sym} 620 280 0 1 {name=l42 sel=true lab=su}
C {lab_pin.sym} 620 250 0 1 {name=l43 sel=true lab=VIN}
T {weak pull-up, about 1 uA} 630 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 250 0 0 {name=MSN W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 250 0 0 {name=l44 sel=true lab=ng}
C {lab_pin.sym} 920 220 0 1 {name=l45 sel=true lab=su}
C {lab_pin.sym} 920 280 0 1 {name=l46 sel=true lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l47 sel=true lab=VSS}
T {releases start-up once running} 930 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 250 0 0 {name=MSD W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l48 sel=true lab=ENB}
C {lab_pin.sym} 1220 220 0 1 {name=l49 sel=true lab=su}
C {lab_pin.sym} 1220 280 0 1 {name=l50 sel=true lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l51 sel=true lab=VSS}
T {defined low when disabled} 1230 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 250 0 0 {name=MSU1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 250 0 0 {name=l52 sel=true lab=su}
C {lab_pin.sym} 1520 220 0 1 {name=l53 sel=true lab=pg}
C {lab_pin.sym} 1520 280 0 1 {name=l54 sel=true lab=sue}
C {lab_pin.sym} 1520 250 0 1 {name=l55 sel=true lab=VSS}
T {start-up kick into pg} 1530 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 250 0 0 {name=MSU2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 250 0 0 {name=l56 sel=true lab=EN}
C {lab_pin.sym} 1820 220 0 1 {name=l57 sel=true lab=sue}
C {lab_pin.sym} 1820 280 0 1 {name=l58 sel=true lab=VSS}
C {lab_pin.sym} 1820 250 0 1 {name=l59 sel=true lab=VSS}
T {no path when disabled} 1830 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 250 0 0 {name=MR1 W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2080 250 0 0 {name=l60 sel=true lab=pg}
C {lab_pin.sym} 2120 220 0 1 {name=l61 sel=true lab=VIN}
C {lab_pin.sym} 2120 280 0 1 {name=l62 sel=true lab=rc}
C {lab_pin.sym} 2120 250 0 1 {name=l63 sel=true lab=VIN}
T {bias copy charges the delay cap} 2130 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CR model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l64 sel=true lab=rc}
C {lab_pin.sym} 0 530 0 0 {name=l65 sel=true lab=VSS}
T {4 pF, RDY about 0.26 us at tt} 30 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 500 0 0 {name=MRD W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l66 sel=true lab=ENB}
C {lab_pin.sym} 320 470 0 1 {name=l67 sel=true lab=rc}
C {lab_pin.sym} 320 530 0 1 {name=l68 sel=true lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l69 sel=true lab=VSS}
T {reset while disabled} 330 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 500 0 0 {name=MI1P W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l70 sel=true lab=rc}
C {lab_pin.sym} 620 470 0 1 {name=l71 sel=true lab=VIN}
C {lab_pin.sym} 620 530 0 1 {name=l72 sel=true lab=rn}
C {lab_pin.sym} 620 500 0 1 {name=l73 sel=true lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 500 0 0 {name=MI1N W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l74 sel=true lab=rc}
C {lab_pin.sym} 920 470 0 1 {name=l75 sel=true lab=rn}
C {lab_pin.sym} 920 530 0 1 {name=l76 sel=true lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l77 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 500 0 0 {name=MI2P W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l78 sel=true lab=rn}
C {lab_pin.sym} 1220 470 0 1 {name=l79 sel=true lab=VDD18}
C {lab_pin.sym} 1220 530 0 1 {name=l80 sel=true lab=RDY}
C {lab_pin.sym} 1220 500 0 1 {name=l81 sel=true lab=VDD18}
T {down-shift to VDD18} 1230 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 500 0 0 {name=MI2N W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l82 sel=true lab=rn}
C {lab_pin.sym} 1520 470 0 1 {name=l83 sel=true lab=RDY}
C {lab_pin.sym} 1520 530 0 1 {name=l84 sel=true lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l85 sel=true lab=VSS}
C {capa.sym} 1800 500 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 470 0 0 {name=l86 sel=true lab=pg}
C {lab_pin.sym} 1800 530 0 0 {name=l87 sel=true lab=VSS}
T {gate line to three blocks} 1830 540 0 0 0.2 0.2 {}
