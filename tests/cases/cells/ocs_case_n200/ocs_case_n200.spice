** inverter whose 2.00 um N device folds into three fingers and 2.40 um P device into two
.subckt ocs_case_n200 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 m=1
.ends
