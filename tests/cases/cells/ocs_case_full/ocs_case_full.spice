** inverter whose P and N fingers each fill their band, 1.20 um and 0.96 um
.subckt ocs_case_full A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
.ends
