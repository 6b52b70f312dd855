* Fault: the drain of MN2 is on a net that no other terminal or port meets
.subckt dangling_drain A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
