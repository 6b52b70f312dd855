* Fault: the name MN1 is used for two devices, the second time as mn1
.subckt duplicate_device A B Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
mn1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
