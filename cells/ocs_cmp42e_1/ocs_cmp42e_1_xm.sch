v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocs_cmp42e_1_xm: X = A ^ B, XN = !(A ^ B), M = !(A B)} -40 -1000 0 0 0.5 0.5 {}
T {NAND2 to M} 0 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=P1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -600 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -600 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -570 0 1 {name=l4 sig_type=std_logic lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=P2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -600 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 -600 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -630 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -570 0 1 {name=l8 sig_type=std_logic lab=M}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=N1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -200 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -200 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -230 0 1 {name=l11 sig_type=std_logic lab=M}
C {lab_pin.sym} 20 -170 0 1 {name=l12 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=N2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -200 0 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 -200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -230 0 1 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 -170 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {OAI21 to XN} 600 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=P3
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -600 0 0 {name=l17 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 -600 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -630 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -570 0 1 {name=l20 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=P4
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -600 0 0 {name=l21 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 -600 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -630 0 1 {name=l23 sig_type=std_logic lab=n3}
C {lab_pin.sym} 820 -570 0 1 {name=l24 sig_type=std_logic lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=P5
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -600 0 0 {name=l25 sig_type=std_logic lab=M}
C {lab_pin.sym} 1020 -600 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -630 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -570 0 1 {name=l28 sig_type=std_logic lab=XN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=N3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -200 0 0 {name=l29 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 -200 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -230 0 1 {name=l31 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 -170 0 1 {name=l32 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=N4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -200 0 0 {name=l33 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 -200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -230 0 1 {name=l35 sig_type=std_logic lab=XN}
C {lab_pin.sym} 820 -170 0 1 {name=l36 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=N5
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -200 0 0 {name=l37 sig_type=std_logic lab=M}
C {lab_pin.sym} 1020 -200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -230 0 1 {name=l39 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 -170 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {XN to X} 1400 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=P6
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -600 0 0 {name=l41 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1420 -600 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -630 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -570 0 1 {name=l44 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=N6
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -200 0 0 {name=l45 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1420 -200 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -230 0 1 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {ipin.sym} -600 -820 0 0 {name=p1 lab=A}
C {ipin.sym} -600 -780 0 0 {name=p2 lab=B}
C {opin.sym} -480 -820 0 0 {name=p3 lab=X}
C {opin.sym} -480 -780 0 0 {name=p4 lab=XN}
C {opin.sym} -480 -740 0 0 {name=p5 lab=M}
C {iopin.sym} -360 -820 0 0 {name=p6 lab=VDD}
C {iopin.sym} -360 -780 0 0 {name=p7 lab=VSS}
