v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -40 -80 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 -60 40 -40 40 {}
L 4 -60 80 -40 80 {}
L 4 40 -60 60 -60 {}
L 4 40 0 60 0 {}
L 4 40 60 60 60 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 4 -40 -120 40 120 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=A dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=B dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=C dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=D dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=CIN dir=in}
B 5 57.5 -62.5 62.5 -57.5 {name=SUM dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=CRY dir=out}
B 5 57.5 57.5 62.5 62.5 {name=COUT dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} -40 -150 0 0 0.2 0.2 {}
T {@name} -40 125 0 0 0.2 0.2 {}
T {A} -35 -86 0 0 0.2 0.2 {}
T {B} -35 -46 0 0 0.2 0.2 {}
T {C} -35 -6 0 0 0.2 0.2 {}
T {D} -35 34 0 0 0.2 0.2 {}
T {CIN} -35 74 0 0 0.2 0.2 {}
T {SUM} 35 -66 0 1 0.2 0.2 {}
T {CRY} 35 -6 0 1 0.2 0.2 {}
T {COUT} 35 54 0 1 0.2 0.2 {}
T {VDD} 4 -118 0 0 0.2 0.2 {}
T {VSS} 4 105 0 0 0.2 0.2 {}
