v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A0 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=A1 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=S dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=X dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} -40 45 0 0 0.2 0.2 {}
T {A0} -35 -26 0 0 0.2 0.2 {}
T {A1} -35 -6 0 0 0.2 0.2 {}
T {S} -35 14 0 0 0.2 0.2 {}
T {X} 35 -6 0 1 0.2 0.2 {}
T {VDD} 4 -38 0 0 0.2 0.2 {}
T {VSS} 4 25 0 0 0.2 0.2 {}
