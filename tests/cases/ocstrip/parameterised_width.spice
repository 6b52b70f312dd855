* Fault: the width of MP1 is a parameter, which the reader does not evaluate
.subckt parameterised_width A Y VDD VSS wp=1.12u
MP1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
