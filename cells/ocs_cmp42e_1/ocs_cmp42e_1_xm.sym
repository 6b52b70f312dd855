v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 -40 -30 {}
L 4 -60 20 -40 20 {}
L 4 40 -40 60 -40 {}
L 4 40 0 60 0 {}
L 4 40 40 60 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 4 -40 -80 40 80 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=X dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=XN dir=out}
B 5 57.5 37.5 62.5 42.5 {name=M dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -110 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
T {A} -35 -36 0 0 0.2 0.2 {}
T {B} -35 14 0 0 0.2 0.2 {}
T {X} 35 -46 0 1 0.2 0.2 {}
T {XN} 35 -6 0 1 0.2 0.2 {}
T {M} 35 34 0 1 0.2 0.2 {}
T {VDD} 4 -78 0 0 0.2 0.2 {}
T {VSS} 4 65 0 0 0.2 0.2 {}
