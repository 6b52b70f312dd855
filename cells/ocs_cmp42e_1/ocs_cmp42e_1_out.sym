v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 -40 -100 {}
L 4 -60 -60 -40 -60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -60 60 -40 60 {}
L 4 -60 100 -40 100 {}
L 4 40 -70 60 -70 {}
L 4 40 0 60 0 {}
L 4 40 70 60 70 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 4 -40 -140 40 140 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=MAB dir=in}
B 5 -62.5 -62.5 -57.5 -57.5 {name=MCD dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=M3 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=P dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=PN dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=CIN dir=in}
B 5 57.5 -72.5 62.5 -67.5 {name=SUM dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=CRY dir=out}
B 5 57.5 67.5 62.5 72.5 {name=COUT dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {@symname} -40 -170 0 0 0.2 0.2 {}
T {@name} -40 145 0 0 0.2 0.2 {}
T {MAB} -35 -106 0 0 0.2 0.2 {}
T {MCD} -35 -66 0 0 0.2 0.2 {}
T {M3} -35 -26 0 0 0.2 0.2 {}
T {P} -35 14 0 0 0.2 0.2 {}
T {PN} -35 54 0 0 0.2 0.2 {}
T {CIN} -35 94 0 0 0.2 0.2 {}
T {SUM} 35 -76 0 1 0.2 0.2 {}
T {CRY} 35 -6 0 1 0.2 0.2 {}
T {COUT} 35 64 0 1 0.2 0.2 {}
T {VDD} 4 -138 0 0 0.2 0.2 {}
T {VSS} 4 125 0 0 0.2 0.2 {}
