** two transmission gates in series, every node but M a pin: the unequal fingers share M, so the
** two mirror orders of 0 breaks in 5 sites are kept, and neither routes unsplit nor split
.subckt ocs_case_tg2ser A S SN X VDD VSS
*.PININFO A:I S:I SN:I X:O VDD:B VSS:B
MP1 M SN A VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 M S A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 X S M VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
MN2 X SN M VSS sg13_lv_nmos w=0.94u l=0.13u ng=1 m=1
.ends
