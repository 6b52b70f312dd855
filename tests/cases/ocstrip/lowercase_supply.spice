* Fault: the supplies are named vdd and vss, not VDD and VSS
.subckt lowercase_supply A Y vdd vss
MP1 Y A vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y A vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
