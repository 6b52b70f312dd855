v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 -60 40 -40 40 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 4 -40 -60 40 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=A dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=CIN dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=SUM dir=out}
B 5 57.5 17.5 62.5 22.5 {name=COUT dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
T {A} -35 -46 0 0 0.2 0.2 {}
T {B} -35 -6 0 0 0.2 0.2 {}
T {CIN} -35 34 0 0 0.2 0.2 {}
T {SUM} 35 -26 0 1 0.2 0.2 {}
T {COUT} 35 14 0 1 0.2 0.2 {}
T {VDD} 4 -58 0 0 0.2 0.2 {}
T {VSS} 4 45 0 0 0.2 0.2 {}
