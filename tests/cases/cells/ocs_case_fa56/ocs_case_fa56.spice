** 56-transistor case: two mirror full adders that share their inputs A, B and CIN
.subckt ocs_case_fa28 A B CIN SUM COUT VDD VSS
*.PININFO A:I B:I CIN:I SUM:O COUT:O VDD:B VSS:B
* carry gate, COB = !(A B + CIN (A + B))
MP1 pc A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 pc B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 COB CIN pc VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 pab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 COB B pab VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 nc A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 nc B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 COB CIN nc VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 nab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 COB B nab VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* sum gate, SB = !(A B CIN + COB (A + B + CIN))
MP6 ps A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP7 ps B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP8 ps CIN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP9 SB COB ps VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP10 pa3 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP11 pb3 B pa3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP12 SB CIN pb3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN6 ns A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN7 ns B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN8 ns CIN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN9 SB COB ns VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN10 na3 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN11 nb3 B na3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN12 SB CIN nb3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* output inverters
MP13 COUT COB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN13 COUT COB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP14 SUM SB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN14 SUM SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends

.subckt ocs_case_fa56 A B CIN SUM0 COUT0 SUM1 COUT1 VDD VSS
*.PININFO A:I B:I CIN:I SUM0:O COUT0:O SUM1:O COUT1:O VDD:B VSS:B
X0 A B CIN SUM0 COUT0 VDD VSS ocs_case_fa28
X1 A B CIN SUM1 COUT1 VDD VSS ocs_case_fa28
.ends
