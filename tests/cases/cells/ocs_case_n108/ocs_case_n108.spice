** inverter whose 1.08 um N device folds into two fingers
.subckt ocs_case_n108 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=1.08u l=0.13u ng=1 m=1
.ends
