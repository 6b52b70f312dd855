** transmission-gate mux with the data pins on the gates' diffusion
.subckt ocs_case_tgate A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MP3 SN S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 SN S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 A0 SN M VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 M S A0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN5 M S A1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 A1 SN M VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP6 X M VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN6 X M VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
