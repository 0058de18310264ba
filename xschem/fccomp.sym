v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP0 dir=in}
L 7 -100 -80 -80 -80 {}
T {INP0} -75 -84 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP1 dir=in}
L 7 -100 -60 -80 -60 {}
T {INP1} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INN0 dir=in}
L 7 -100 -40 -80 -40 {}
T {INN0} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN1 dir=in}
L 7 -100 -20 -80 -20 {}
T {INN1} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ENR dir=in}
L 7 -100 0 -80 0 {}
T {ENR} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ENRB dir=in}
L 7 -100 20 -80 20 {}
T {ENRB} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PB dir=in}
L 7 -100 40 -80 40 {}
T {PB} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VIN dir=inout}
L 7 -100 60 -80 60 {}
T {VIN} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
L 7 -100 80 -80 80 {}
T {VSS} -75 76 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=OUT dir=out}
L 7 80 -80 100 -80 {}
T {OUT} 75 -84 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=OUTB dir=out}
L 7 80 -60 100 -60 {}
T {OUTB} 75 -64 0 1 0.2 0.2 {}
T {@symname} -40 -125 0 0 0.3 0.3 {}
T {@name} -40 105 0 0 0.3 0.3 {}
