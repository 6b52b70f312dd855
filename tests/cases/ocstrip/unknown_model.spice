* Fault: MN1 uses a model that is not in the kit
.subckt unknown_model A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y A VSS VSS nch w=0.74u l=0.13u ng=1 m=1
.ends
