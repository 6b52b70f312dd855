* Fault: the file defines inv, not the cell wrong_subcircuit_name that is asked for
.subckt inv A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
