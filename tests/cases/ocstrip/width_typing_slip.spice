* Fault: MP1 has the width 200u where 2.00u was meant, which folds past the finger limit
.subckt width_typing_slip A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=200u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
