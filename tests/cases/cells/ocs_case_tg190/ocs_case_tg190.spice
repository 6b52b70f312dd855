** transmission gate from A to M, open while S is low, whose P and N widths add to 1.16 + 0.74 =
** 1.90 um, at the split column's limit of 1.90 um: one split column
.subckt ocs_case_tg190 A S X VDD VSS
*.PININFO A:I S:I X:O VDD:B VSS:B
MP3 SN S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 SN S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 M S A VDD sg13_lv_pmos w=1.16u l=0.13u ng=1 m=1
MN4 A SN M VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 X M VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN6 X M VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
