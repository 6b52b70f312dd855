** an inverter into a wider one: the two share VDD and VSS at one contact, 0 breaks in 5 sites
.subckt ocs_case_inv2w A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y1 A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
MN1 Y1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP2 Y Y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 Y Y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
