* Fault: MN1 is 0.1 um wide, under the kit's Act_a of 0.15 um
.subckt width_below_minimum A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.1u l=0.13u ng=1 m=1
.ends
