** compressor pins around two inverters, so that SUM follows A; a quick stand-in for benches/big_transient.sh
.subckt fake_cmp A B C D CIN SUM CRY COUT VDD VSS
MP1 AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 SUM AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 SUM AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 CRY B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 CRY B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 COUT C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN4 COUT C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
