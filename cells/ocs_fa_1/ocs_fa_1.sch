v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocs_fa_1: SUM = A ^ B ^ CIN, COUT = A B + CIN (A ^ B)} -40 -1000 0 0 0.5 0.5 {}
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
T {CIN to CN} 1800 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=P7
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -600 0 0 {name=l49 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 1820 -600 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -630 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -570 0 1 {name=l52 sig_type=std_logic lab=CN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=N7
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -200 0 0 {name=l53 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 1820 -200 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -230 0 1 {name=l55 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1820 -170 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {gate pair to SN} 2200 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -600 0 0 {name=P8
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -600 0 0 {name=l57 sig_type=std_logic lab=CN}
C {lab_pin.sym} 2220 -600 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -630 0 1 {name=l59 sig_type=std_logic lab=X}
C {lab_pin.sym} 2220 -570 0 1 {name=l60 sig_type=std_logic lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=P9
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2380 -600 0 0 {name=l61 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 2420 -600 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -630 0 1 {name=l63 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2420 -570 0 1 {name=l64 sig_type=std_logic lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=N8
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -200 0 0 {name=l65 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 2220 -200 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -230 0 1 {name=l67 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2220 -170 0 1 {name=l68 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=N9
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2380 -200 0 0 {name=l69 sig_type=std_logic lab=CN}
C {lab_pin.sym} 2420 -200 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -230 0 1 {name=l71 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2420 -170 0 1 {name=l72 sig_type=std_logic lab=XN}
T {SN to SUM} 2800 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=P10
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2780 -600 0 0 {name=l73 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2820 -600 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -630 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -570 0 1 {name=l76 sig_type=std_logic lab=SUM}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=N10
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2780 -200 0 0 {name=l77 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2820 -200 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -230 0 1 {name=l79 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2820 -170 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {OAI21 to COUT} 3200 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -600 0 0 {name=P11
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3180 -600 0 0 {name=l81 sig_type=std_logic lab=M}
C {lab_pin.sym} 3220 -600 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -630 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -570 0 1 {name=l84 sig_type=std_logic lab=COUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -600 0 0 {name=P12
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3380 -600 0 0 {name=l85 sig_type=std_logic lab=CN}
C {lab_pin.sym} 3420 -600 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 -630 0 1 {name=l87 sig_type=std_logic lab=u}
C {lab_pin.sym} 3420 -570 0 1 {name=l88 sig_type=std_logic lab=COUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -600 0 0 {name=P13
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3580 -600 0 0 {name=l89 sig_type=std_logic lab=XN}
C {lab_pin.sym} 3620 -600 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 -630 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 -570 0 1 {name=l92 sig_type=std_logic lab=u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -200 0 0 {name=N11
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3180 -200 0 0 {name=l93 sig_type=std_logic lab=M}
C {lab_pin.sym} 3220 -200 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -230 0 1 {name=l95 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 3220 -170 0 1 {name=l96 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -200 0 0 {name=N12
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3380 -200 0 0 {name=l97 sig_type=std_logic lab=CN}
C {lab_pin.sym} 3420 -200 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 -230 0 1 {name=l99 sig_type=std_logic lab=t}
C {lab_pin.sym} 3420 -170 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=N13
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3580 -200 0 0 {name=l101 sig_type=std_logic lab=XN}
C {lab_pin.sym} 3620 -200 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -230 0 1 {name=l103 sig_type=std_logic lab=t}
C {lab_pin.sym} 3620 -170 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {ipin.sym} -600 -820 0 0 {name=p1 lab=A}
C {ipin.sym} -600 -780 0 0 {name=p2 lab=B}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=CIN}
C {opin.sym} -480 -820 0 0 {name=p4 lab=SUM}
C {opin.sym} -480 -780 0 0 {name=p5 lab=COUT}
C {iopin.sym} -360 -820 0 0 {name=p6 lab=VDD}
C {iopin.sym} -360 -780 0 0 {name=p7 lab=VSS}
