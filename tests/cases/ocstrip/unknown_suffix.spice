* Fault: MN1 has the width 1.12x, and x is not a SPICE scale suffix
.subckt unknown_suffix A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=1.12x l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
