** series stacks of unequal fingers in both rows: p1 and n1 each join two gates one site apart
** with no contact, so each row's diffusion steps between the gates; 0 breaks in 4 sites
.subckt ocs_case_notch A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Y B p1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN1 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
