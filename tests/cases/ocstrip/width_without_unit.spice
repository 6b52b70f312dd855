* Fault: MP1 has the width 1.12 with no suffix, which SPICE reads as 1.12 m
.subckt width_without_unit A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12 l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
