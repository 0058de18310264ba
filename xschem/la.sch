v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================
  la.sch   class-AB linear amplifier
======================================} 40 -520 0 0 0.5 0.5 {}
C {iopin.sym} 40 -340 0 0 {name=p1 lab=VIN}
C {iopin.sym} 40 -315 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -290 0 0 {name=p3 lab=VENV}
C {ipin.sym} 40 -265 0 0 {name=p4 lab=VFB}
C {opin.sym} 340 -240 0 0 {name=p5 lab=VOUT}
C {ipin.sym} 40 -215 0 0 {name=p6 lab=EN}
C {ipin.sym} 40 -190 0 0 {name=p7 lab=ENB}
C {ipin.sym} 40 -165 0 0 {name=p8 lab=IB}
C {opin.sym} 340 -140 0 0 {name=p9 lab=GP}
C {opin.sym} 340 -115 0 0 {name=p10 lab=GN}
T {--------
  Bias
--------} 40 40 0 0 0.3 0.3 {}
T {IB enable} 160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 200 0 0 {name=MEN W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 170 0 1 {name=l1 lab=IB}
C {lab_pin.sym} 100 200 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 140 230 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 140 200 0 1 {name=l4 lab=VSS}
T {IB diode, 20 uA, L = 2 for matching, W for sink headroom} 540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=MB0 W=16 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l5 lab=NB}
C {lab_pin.sym} 480 200 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 520 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l8 lab=VSS}
T {20 uA, L = 2 as MB0} 920 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 200 0 0 {name=MB1 W=16 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l9 lab=BP}
C {lab_pin.sym} 860 200 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 900 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 900 200 0 1 {name=l12 lab=VSS}
T {PMOS diode, Vov 0.25 V, L = 2 for matching} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 200 0 0 {name=MBP W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l13 lab=BP}
C {lab_pin.sym} 1240 200 0 0 {name=l14 lab=BP}
C {lab_pin.sym} 1280 170 0 1 {name=l15 lab=VIN}
C {lab_pin.sym} 1280 200 0 1 {name=l16 lab=VIN}
T {10 uA} 1680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 200 0 0 {name=MB2 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 230 0 1 {name=l17 lab=BNC}
C {lab_pin.sym} 1620 200 0 0 {name=l18 lab=BP}
C {lab_pin.sym} 1660 170 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 1660 200 0 1 {name=l20 lab=VIN}
T {cascode gate, 100 mV on M5 to M8 at every corner} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 200 0 0 {name=MBNC W=1.1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2040 170 0 1 {name=l21 lab=BNC}
C {lab_pin.sym} 2000 200 0 0 {name=l22 lab=BNC}
C {lab_pin.sym} 2040 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2040 200 0 1 {name=l24 lab=VSS}
T {10 uA} 160 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 500 0 0 {name=MB3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 470 0 1 {name=l25 lab=BPC}
C {lab_pin.sym} 100 500 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 140 530 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 140 500 0 1 {name=l28 lab=VSS}
T {cascode gate, 100 mV on M9 to M12 at every corner} 540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 500 0 0 {name=MBPC W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 530 0 1 {name=l29 lab=BPC}
C {lab_pin.sym} 480 500 0 0 {name=l30 lab=BPC}
C {lab_pin.sym} 520 470 0 1 {name=l31 lab=VIN}
C {lab_pin.sym} 520 500 0 1 {name=l32 lab=VIN}
T {----------------------------------
  Input stage and folded cascode
----------------------------------} 40 640 0 0 0.3 0.3 {}
T {tail 460 uA, equal to the fold sinks for slew} 160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 800 0 0 {name=MT W=208 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 830 0 1 {name=l33 lab=TS}
C {lab_pin.sym} 100 800 0 0 {name=l34 lab=BP}
C {lab_pin.sym} 140 770 0 1 {name=l35 lab=VIN}
C {lab_pin.sym} 140 800 0 1 {name=l36 lab=VIN}
T {VFB/2 side, L = 0.75 for lower gm} 540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 800 0 0 {name=M1 W=200 L=0.75 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 830 0 1 {name=l37 lab=XA}
C {lab_pin.sym} 480 800 0 0 {name=l38 lab=FBD}
C {lab_pin.sym} 520 770 0 1 {name=l39 lab=TS}
C {lab_pin.sym} 520 800 0 1 {name=l40 lab=TS}
T {VENV/2 side, L = 0.75 for lower gm} 920 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 800 0 0 {name=M2 W=200 L=0.75 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 830 0 1 {name=l41 lab=XB}
C {lab_pin.sym} 860 800 0 0 {name=l42 lab=END}
C {lab_pin.sym} 900 770 0 1 {name=l43 lab=TS}
C {lab_pin.sym} 900 800 0 1 {name=l44 lab=TS}
T {fold sink 460 uA, sets the gate slew, L as MB0} 1300 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 800 0 0 {name=M5 W=368 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l45 lab=XA}
C {lab_pin.sym} 1240 800 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 1280 830 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1280 800 0 1 {name=l48 lab=VSS}
T {fold sink 460 uA, sets the gate slew, L as MB0} 1680 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 800 0 0 {name=M6 W=368 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 770 0 1 {name=l49 lab=XB}
C {lab_pin.sym} 1620 800 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 1660 830 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1660 800 0 1 {name=l52 lab=VSS}
T {cascode 230 uA, wide for headroom at ff_hot} 2060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 800 0 0 {name=M7 W=136 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2040 770 0 1 {name=l53 lab=AB}
C {lab_pin.sym} 2000 800 0 0 {name=l54 lab=BNC}
C {lab_pin.sym} 2040 830 0 1 {name=l55 lab=XA}
C {lab_pin.sym} 2040 800 0 1 {name=l56 lab=VSS}
T {cascode 230 uA, wide for headroom at ff_hot} 160 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1100 0 0 {name=M8 W=136 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1070 0 1 {name=l57 lab=GN}
C {lab_pin.sym} 100 1100 0 0 {name=l58 lab=BNC}
C {lab_pin.sym} 140 1130 0 1 {name=l59 lab=XB}
C {lab_pin.sym} 140 1100 0 1 {name=l60 lab=VSS}
T {mirror, small to keep its pole above 150 MHz} 540 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 1100 0 0 {name=M9 W=250 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 1130 0 1 {name=l61 lab=YA}
C {lab_pin.sym} 480 1100 0 0 {name=l62 lab=AT}
C {lab_pin.sym} 520 1070 0 1 {name=l63 lab=VIN}
C {lab_pin.sym} 520 1100 0 1 {name=l64 lab=VIN}
T {mirror, small to keep its pole above 150 MHz} 920 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 1100 0 0 {name=M10 W=250 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 1130 0 1 {name=l65 lab=YB}
C {lab_pin.sym} 860 1100 0 0 {name=l66 lab=AT}
C {lab_pin.sym} 900 1070 0 1 {name=l67 lab=VIN}
C {lab_pin.sym} 900 1100 0 1 {name=l68 lab=VIN}
T {cascode, wide for headroom at ff_hot} 1300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1100 0 0 {name=M11 W=220 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 1 {name=l69 lab=AT}
C {lab_pin.sym} 1240 1100 0 0 {name=l70 lab=BPC}
C {lab_pin.sym} 1280 1070 0 1 {name=l71 lab=YA}
C {lab_pin.sym} 1280 1100 0 1 {name=l72 lab=VIN}
T {cascode, wide for headroom at ff_hot} 1680 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 1100 0 0 {name=M12 W=220 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 1130 0 1 {name=l73 lab=GP}
C {lab_pin.sym} 1620 1100 0 0 {name=l74 lab=BPC}
C {lab_pin.sym} 1660 1070 0 1 {name=l75 lab=YB}
C {lab_pin.sym} 1660 1100 0 1 {name=l76 lab=VIN}
T {replica of MFP} 2060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 1100 0 0 {name=MFPR W=112 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2040 1130 0 1 {name=l77 lab=AB}
C {lab_pin.sym} 2000 1100 0 0 {name=l78 lab=FP}
C {lab_pin.sym} 2040 1070 0 1 {name=l79 lab=AT}
C {lab_pin.sym} 2040 1100 0 1 {name=l80 lab=VIN}
T {replica of MFN} 160 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 1400 0 0 {name=MFNR W=56 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1370 0 1 {name=l81 lab=AT}
C {lab_pin.sym} 100 1400 0 0 {name=l82 lab=FN}
C {lab_pin.sym} 140 1430 0 1 {name=l83 lab=AB}
C {lab_pin.sym} 140 1400 0 1 {name=l84 lab=VSS}
T {MFPR and MFNR hold AB near GN, so M7 and M8} 2400 1340 0 0 0.2 0.2 {}
T {see equal drain voltages (systematic offset under 0.1 mV).} 2400 1380 0 0 0.2 0.2 {}
T {--------------------
  Class-AB control
--------------------} 40 1540 0 0 0.3 0.3 {}
T {floating pair, L = 1 for matching} 160 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 1700 0 0 {name=MFP W=112 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 1730 0 1 {name=l85 lab=GN}
C {lab_pin.sym} 100 1700 0 0 {name=l86 lab=FP}
C {lab_pin.sym} 140 1670 0 1 {name=l87 lab=GP}
C {lab_pin.sym} 140 1700 0 1 {name=l88 lab=VIN}
T {floating pair, L = 1 for matching} 540 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1700 0 0 {name=MFN W=56 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 1670 0 1 {name=l89 lab=GP}
C {lab_pin.sym} 480 1700 0 0 {name=l90 lab=FN}
C {lab_pin.sym} 520 1730 0 1 {name=l91 lab=GN}
C {lab_pin.sym} 520 1700 0 1 {name=l92 lab=VSS}
T {48 uA, L = 2 for matching} 920 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 1700 0 0 {name=MB4 W=58 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 1730 0 1 {name=l93 lab=FN}
C {lab_pin.sym} 860 1700 0 0 {name=l94 lab=BP}
C {lab_pin.sym} 900 1670 0 1 {name=l95 lab=VIN}
C {lab_pin.sym} 900 1700 0 1 {name=l96 lab=VIN}
T {MFN density at 48 uA} 1300 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 1700 0 0 {name=MFN2 W=26 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 1 {name=l97 lab=FN}
C {lab_pin.sym} 1240 1700 0 0 {name=l98 lab=FN}
C {lab_pin.sym} 1280 1730 0 1 {name=l99 lab=FN1}
C {lab_pin.sym} 1280 1700 0 1 {name=l100 lab=VSS}
T {two MNO fingers} 1680 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 1700 0 0 {name=MFN1 W=40 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 1670 0 1 {name=l101 lab=FN1}
C {lab_pin.sym} 1620 1700 0 0 {name=l102 lab=FN1}
C {lab_pin.sym} 1660 1730 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1660 1700 0 1 {name=l104 lab=VSS}
T {48 uA, L = 2 for matching} 2060 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 1700 0 0 {name=MB5 W=38.8 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2040 1670 0 1 {name=l105 lab=FP}
C {lab_pin.sym} 2000 1700 0 0 {name=l106 lab=NB}
C {lab_pin.sym} 2040 1730 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2040 1700 0 1 {name=l108 lab=VSS}
T {MFP density at 48 uA} 160 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 2000 0 0 {name=MFP2 W=52 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2030 0 1 {name=l109 lab=FP}
C {lab_pin.sym} 100 2000 0 0 {name=l110 lab=FP}
C {lab_pin.sym} 140 1970 0 1 {name=l111 lab=FP1}
C {lab_pin.sym} 140 2000 0 1 {name=l112 lab=VIN}
T {two MPO fingers} 540 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 2000 0 0 {name=MFP1 W=80 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 2030 0 1 {name=l113 lab=FP1}
C {lab_pin.sym} 480 2000 0 0 {name=l114 lab=FP1}
C {lab_pin.sym} 520 1970 0 1 {name=l115 lab=VIN}
C {lab_pin.sym} 520 2000 0 1 {name=l116 lab=VIN}
T {Quiescent current 1.6 mA in MPO and MNO,} 2400 1940 0 0 0.2 0.2 {}
T {set by the stack current over the floating-pair current.} 2400 1980
T {The loop and its bias mirrors are sized for area, because} 2400 2020 0 0 0.2 0.2 {}
T {the output current follows their threshold mismatch.} 2400 2060 0 0 0.2 0.2 {}
T {---------------------------------
  Output stage and compensation
---------------------------------} 40 2140 0 0 0.3 0.3 {}
T {60 mA at Vsg 2.3 V} 160 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 2300 0 0 {name=MPO W=1000 L=0.5 nf=25 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 2330 0 1 {name=l117 lab=VOUT}
C {lab_pin.sym} 100 2300 0 0 {name=l118 lab=GP}
C {lab_pin.sym} 140 2270 0 1 {name=l119 lab=VIN}
C {lab_pin.sym} 140 2300 0 1 {name=l120 lab=VIN}
T {60 mA at Vds 0.6 V} 540 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 2300 0 0 {name=MNO W=1000 L=0.5 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 2270 0 1 {name=l121 lab=VOUT}
C {lab_pin.sym} 480 2300 0 0 {name=l122 lab=GN}
C {lab_pin.sym} 520 2330 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 520 2300 0 1 {name=l124 lab=VSS}
T {Miller, small for the rising slew} 920 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 2300 0 0 {name=CCP model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 2270 0 1 {name=l125 lab=VOUT}
C {lab_pin.sym} 880 2330 0 1 {name=l126 lab=CPB}
T {zero nulling, 0.5 k for gain margin when sourcing} 1300 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1260 2300 0 0 {name=RCP L=1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 2270 0 1 {name=l127 lab=CPB}
C {lab_pin.sym} 1260 2330 0 1 {name=l128 lab=GP}
C {lab_pin.sym} 1240 2300 0 0 {name=l129 lab=VSS}
T {Miller, large for phase margin at idle} 1680 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 2300 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 2270 0 1 {name=l130 lab=VOUT}
C {lab_pin.sym} 1640 2330 0 1 {name=l131 lab=CNB}
T {zero nulling, 1 k} 2060 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 2300 0 0 {name=RCN L=1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2270 0 1 {name=l132 lab=CNB}
C {lab_pin.sym} 2020 2330 0 1 {name=l133 lab=GN}
C {lab_pin.sym} 2000 2300 0 0 {name=l134 lab=VSS}
T {MPO is two copies of 25 fingers because the model bins stop} 2400 2240 0 0 0.2 0.2 {}
T {at 1010 um per device. isense copies one 40 um finger.} 2400 2280 0 0 0.2 0.2 {}
T {---------------------
  Feedback dividers
---------------------} 40 2440 0 0 0.3 0.3 {}
T {36 k, 1.41 um wide for matching} 160 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 120 2600 0 0 {name=R1E L=157 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 120 2570 0 1 {name=l135 lab=VENV}
C {lab_pin.sym} 120 2630 0 1 {name=l136 lab=END}
C {lab_pin.sym} 100 2600 0 0 {name=l137 lab=VSS}
T {36 k, 1.41 um wide for matching} 540 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 2600 0 0 {name=R2E L=157 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 500 2570 0 1 {name=l138 lab=END}
C {lab_pin.sym} 500 2630 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 480 2600 0 0 {name=l140 lab=VSS}
T {speed-up} 920 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 2600 0 0 {name=C1E model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 2570 0 1 {name=l141 lab=VENV}
C {lab_pin.sym} 880 2630 0 1 {name=l142 lab=END}
T {speed-up, less M2 Cgs} 1300 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2600 0 0 {name=C2E model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 2570 0 1 {name=l143 lab=END}
C {lab_pin.sym} 1260 2630 0 1 {name=l144 lab=VSS}
T {The dividers have no enable switch. A switched divider left END at VENV} 2400 2540 0 0 0.2 0.2 {}
T {while disabled, and VOUT overshot by 25 % at enable. MSS holds END at VSS} 2400 2580 0 0 0.2 0.2 {}
T {until FN shows that the PMOS bias is up, so the target then rises with the} 2400 2620 0 0 0.2 0.2 {}
T {divider's 40 ns time constant and an unloaded VOUT charges below the} 2400 2660 0 0 0.2 0.2 {}
T {4 mA threshold of hcomp instead of slewing after a target already risen.} 2400 2700 0 0 0.2 0.2 {}
T {soft start} 1680 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 2600 0 0 {name=MSS W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 2570 0 1 {name=l145 lab=END}
C {lab_pin.sym} 1620 2600 0 0 {name=l146 lab=SSG}
C {lab_pin.sym} 1660 2630 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1660 2600 0 1 {name=l148 lab=VSS}
T {36 k, 1.41 um wide for matching} 2060 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2020 2600 0 0 {name=R1F L=157 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2020 2570 0 1 {name=l149 lab=VFB}
C {lab_pin.sym} 2020 2630 0 1 {name=l150 lab=FBD}
C {lab_pin.sym} 2000 2600 0 0 {name=l151 lab=VSS}
T {36 k, 1.41 um wide for matching} 160 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 120 2900 0 0 {name=R2F L=157 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 120 2870 0 1 {name=l152 lab=FBD}
C {lab_pin.sym} 120 2930 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 100 2900 0 0 {name=l154 lab=VSS}
T {speed-up} 540 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2900 0 0 {name=C1F model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 2870 0 1 {name=l155 lab=VFB}
C {lab_pin.sym} 500 2930 0 1 {name=l156 lab=FBD}
T {speed-up, less M1 Cgs} 920 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 2900 0 0 {name=C2F model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 2870 0 1 {name=l157 lab=FBD}
C {lab_pin.sym} 880 2930 0 1 {name=l158 lab=VSS}
T {soft-start gate, weak pull-up} 1300 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 2900 0 0 {name=MSI1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 2930 0 1 {name=l400 lab=SSG}
C {lab_pin.sym} 1240 2900 0 0 {name=l401 lab=FN}
C {lab_pin.sym} 1280 2870 0 1 {name=l402 lab=VIN}
C {lab_pin.sym} 1280 2900 0 1 {name=l403 lab=VIN}
T {soft-start gate, pulls SSG low once FN is up} 1680 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 2900 0 0 {name=MSI2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 2870 0 1 {name=l404 lab=SSG}
C {lab_pin.sym} 1620 2900 0 0 {name=l405 lab=FN}
C {lab_pin.sym} 1660 2930 0 1 {name=l406 lab=VSS}
C {lab_pin.sym} 1660 2900 0 1 {name=l407 lab=VSS}
T {---------------------
  Power-down clamps
---------------------} 40 3040 0 0 0.3 0.3 {}
T {off clamp} 160 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 3200 0 0 {name=MOFF1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 3170 0 1 {name=l163 lab=NB}
C {lab_pin.sym} 100 3200 0 0 {name=l164 lab=ENB}
C {lab_pin.sym} 140 3230 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 140 3200 0 1 {name=l166 lab=VSS}
T {off clamp} 540 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 3200 0 0 {name=MOFF2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 3230 0 1 {name=l167 lab=BP}
C {lab_pin.sym} 480 3200 0 0 {name=l168 lab=EN}
C {lab_pin.sym} 520 3170 0 1 {name=l169 lab=VIN}
C {lab_pin.sym} 520 3200 0 1 {name=l170 lab=VIN}
T {off clamp} 920 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 3200 0 0 {name=MOFF3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 3170 0 1 {name=l171 lab=BNC}
C {lab_pin.sym} 860 3200 0 0 {name=l172 lab=ENB}
C {lab_pin.sym} 900 3230 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 900 3200 0 1 {name=l174 lab=VSS}
T {off clamp} 1300 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 3200 0 0 {name=MOFF4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 3230 0 1 {name=l175 lab=BPC}
C {lab_pin.sym} 1240 3200 0 0 {name=l176 lab=EN}
C {lab_pin.sym} 1280 3170 0 1 {name=l177 lab=VIN}
C {lab_pin.sym} 1280 3200 0 1 {name=l178 lab=VIN}
T {off clamp} 1680 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 3200 0 0 {name=MOFF5 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 3230 0 1 {name=l179 lab=AT}
C {lab_pin.sym} 1620 3200 0 0 {name=l180 lab=EN}
C {lab_pin.sym} 1660 3170 0 1 {name=l181 lab=VIN}
C {lab_pin.sym} 1660 3200 0 1 {name=l182 lab=VIN}
T {MFP off} 2060 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 3200 0 0 {name=MOFF8 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2040 3230 0 1 {name=l183 lab=FP}
C {lab_pin.sym} 2000 3200 0 0 {name=l184 lab=EN}
C {lab_pin.sym} 2040 3170 0 1 {name=l185 lab=VIN}
C {lab_pin.sym} 2040 3200 0 1 {name=l186 lab=VIN}
T {MFN off} 160 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 3500 0 0 {name=MOFF9 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 3470 0 1 {name=l187 lab=FN}
C {lab_pin.sym} 100 3500 0 0 {name=l188 lab=ENB}
C {lab_pin.sym} 140 3530 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 140 3500 0 1 {name=l190 lab=VSS}
T {MPO off} 540 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 3500 0 0 {name=MOFF6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 3530 0 1 {name=l191 lab=GP}
C {lab_pin.sym} 480 3500 0 0 {name=l192 lab=EN}
C {lab_pin.sym} 520 3470 0 1 {name=l193 lab=VIN}
C {lab_pin.sym} 520 3500 0 1 {name=l194 lab=VIN}
T {MNO off} 920 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 3500 0 0 {name=MOFF7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 3470 0 1 {name=l195 lab=GN}
C {lab_pin.sym} 860 3500 0 0 {name=l196 lab=ENB}
C {lab_pin.sym} 900 3530 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 900 3500 0 1 {name=l198 lab=VSS}
T {FP and FN are clamped too. Left to the stacks, MFP leaks} 2400 3440 0 0 0.2 0.2 {}
T {60 nA from the GP clamp into the GN clamp.} 2400 3480 0 0 0.2 0.2 {}
T {--------------
  Wire loads
--------------} 40 3640 0 0 0.3 0.3 {}
T {wire load} 160 3840 0 0 0.2 0.2 {}
C {capa.sym} 120 3800 0 0 {name=CW1 m=1 value=100f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 3770 0 1 {name=l199 lab=GP}
C {lab_pin.sym} 120 3830 0 1 {name=l200 lab=VSS}
T {wire load} 540 3840 0 0 0.2 0.2 {}
C {capa.sym} 500 3800 0 0 {name=CW2 m=1 value=60f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 3770 0 1 {name=l201 lab=GN}
C {lab_pin.sym} 500 3830 0 1 {name=l202 lab=VSS}
T {wire load} 920 3840 0 0 0.2 0.2 {}
C {capa.sym} 880 3800 0 0 {name=CW3 m=1 value=200f footprint=1206 device="wire load"}
C {lab_pin.sym} 880 3770 0 1 {name=l203 lab=VOUT}
C {lab_pin.sym} 880 3830 0 1 {name=l204 lab=VSS}
T {wire load} 1300 3840 0 0 0.2 0.2 {}
C {capa.sym} 1260 3800 0 0 {name=CW4 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 3770 0 1 {name=l205 lab=XB}
C {lab_pin.sym} 1260 3830 0 1 {name=l206 lab=VSS}
T {wire load} 1680 3840 0 0 0.2 0.2 {}
C {capa.sym} 1640 3800 0 0 {name=CW5 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1640 3770 0 1 {name=l207 lab=YB}
C {lab_pin.sym} 1640 3830 0 1 {name=l208 lab=VSS}
