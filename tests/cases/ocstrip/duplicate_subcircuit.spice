* Fault: the subcircuit inv is defined twice
.subckt inv A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
.subckt inv A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ends
.subckt duplicate_subcircuit A Y VDD VSS
X1 A Y VDD VSS inv
.ends
