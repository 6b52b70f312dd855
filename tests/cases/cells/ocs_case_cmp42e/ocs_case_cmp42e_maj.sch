v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocs_case_cmp42e_maj: COUT = k >= 2, CRY = P ? CIN : (k == 4), with k = A + B + C + D} -40 -1000 0 0 0.5 0.5 {}
T {AOI222 to COUTN} 60 -820 0 0 0.4 0.4 {}
T {COUTN to COUT} 660 -820 0 0 0.4 0.4 {}
T {AOI 2-4 to CRYN} 1060 -820 0 0 0.4 0.4 {}
T {CRYN to CRY} 1860 -820 0 0 0.4 0.4 {}
N -40 -760 1920 -760 {lab=VDD}
N -40 0 1920 0 {lab=VSS}
C {lab_pin.sym} -40 -760 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -660 0 0 {name=P1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -660 0 0 {name=l3 sig_type=std_logic lab=A}
N 120 -660 180 -660 {lab=VDD}
C {lab_pin.sym} 180 -660 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 120 -710 120 -690 {lab=VDD}
N 120 -630 120 -610 {lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -660 0 0 {name=P2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -660 0 0 {name=l5 sig_type=std_logic lab=B}
N 320 -660 380 -660 {lab=VDD}
C {lab_pin.sym} 380 -660 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 320 -710 320 -690 {lab=VDD}
N 320 -630 320 -610 {lab=p1}
N 120 -710 320 -710 {lab=VDD}
N 120 -610 320 -610 {lab=p1}
N 120 -760 120 -710 {lab=VDD}
N 320 -760 320 -710 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -560 0 0 {name=P3
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -560 0 0 {name=l7 sig_type=std_logic lab=C}
N 120 -560 180 -560 {lab=VDD}
C {lab_pin.sym} 180 -560 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 120 -610 120 -590 {lab=p1}
N 120 -530 120 -510 {lab=p2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -560 0 0 {name=P4
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -560 0 0 {name=l9 sig_type=std_logic lab=D}
N 320 -560 380 -560 {lab=VDD}
C {lab_pin.sym} 380 -560 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 320 -610 320 -590 {lab=p1}
N 320 -530 320 -510 {lab=p2}
N 120 -610 320 -610 {lab=p1}
N 120 -510 320 -510 {lab=p2}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -460 0 0 {name=P5
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 80 -460 0 0 {name=l11 sig_type=std_logic lab=X1}
N 120 -460 180 -460 {lab=VDD}
C {lab_pin.sym} 180 -460 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 120 -510 120 -490 {lab=p2}
N 120 -430 120 -410 {lab=COUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -460 0 0 {name=P6
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 -460 0 0 {name=l13 sig_type=std_logic lab=X2}
N 320 -460 380 -460 {lab=VDD}
C {lab_pin.sym} 380 -460 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 320 -510 320 -490 {lab=p2}
N 320 -430 320 -410 {lab=COUTN}
N 120 -510 320 -510 {lab=p2}
N 120 -410 320 -410 {lab=COUTN}
C {lab_pin.sym} 320 -610 0 1 {name=l15 sig_type=std_logic lab=p1}
C {lab_pin.sym} 320 -510 0 1 {name=l16 sig_type=std_logic lab=p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=N1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -300 0 0 {name=l17 sig_type=std_logic lab=A}
N 120 -300 180 -300 {lab=VSS}
C {lab_pin.sym} 180 -300 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 120 -350 120 -330 {lab=COUTN}
N 120 -270 120 -230 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=N2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -200 0 0 {name=l19 sig_type=std_logic lab=B}
N 120 -200 180 -200 {lab=VSS}
C {lab_pin.sym} 180 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 120 -250 120 -230 {lab=n1}
N 120 -170 120 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=N3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -300 0 0 {name=l21 sig_type=std_logic lab=C}
N 320 -300 380 -300 {lab=VSS}
C {lab_pin.sym} 380 -300 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 320 -350 320 -330 {lab=COUTN}
N 320 -270 320 -230 {lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=N4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -200 0 0 {name=l23 sig_type=std_logic lab=D}
N 320 -200 380 -200 {lab=VSS}
C {lab_pin.sym} 380 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 320 -250 320 -230 {lab=n2}
N 320 -170 320 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=N5
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -300 0 0 {name=l25 sig_type=std_logic lab=X1}
N 520 -300 580 -300 {lab=VSS}
C {lab_pin.sym} 580 -300 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 520 -350 520 -330 {lab=COUTN}
N 520 -270 520 -230 {lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=N6
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 -200 0 0 {name=l27 sig_type=std_logic lab=X2}
N 520 -200 580 -200 {lab=VSS}
C {lab_pin.sym} 580 -200 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 520 -250 520 -230 {lab=n3}
N 520 -170 520 0 {lab=VSS}
N 120 -350 520 -350 {lab=COUTN}
N 120 -410 120 -350 {lab=COUTN}
C {lab_pin.sym} 520 -350 0 1 {name=l29 sig_type=std_logic lab=COUTN}
C {lab_pin.sym} 120 -250 0 1 {name=l30 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 -250 0 1 {name=l31 sig_type=std_logic lab=n2}
C {lab_pin.sym} 520 -250 0 1 {name=l32 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -660 0 0 {name=P7
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 -660 0 0 {name=l33 sig_type=std_logic lab=COUTN}
N 720 -660 780 -660 {lab=VDD}
C {lab_pin.sym} 780 -660 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=N7
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 680 -200 0 0 {name=l35 sig_type=std_logic lab=COUTN}
N 720 -200 780 -200 {lab=VSS}
C {lab_pin.sym} 780 -200 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 720 -760 720 -690 {lab=VDD}
N 720 -630 720 -230 {lab=COUT}
N 720 -170 720 0 {lab=VSS}
C {lab_pin.sym} 720 -430 0 1 {name=l37 sig_type=std_logic lab=COUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -660 0 0 {name=P8
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -660 0 0 {name=l38 sig_type=std_logic lab=P}
N 1120 -660 1180 -660 {lab=VDD}
C {lab_pin.sym} 1180 -660 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 1120 -710 1120 -690 {lab=VDD}
N 1120 -630 1120 -610 {lab=p3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -660 0 0 {name=P9
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -660 0 0 {name=l40 sig_type=std_logic lab=CIN}
N 1320 -660 1380 -660 {lab=VDD}
C {lab_pin.sym} 1380 -660 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1320 -710 1320 -690 {lab=VDD}
N 1320 -630 1320 -610 {lab=p3}
N 1120 -710 1320 -710 {lab=VDD}
N 1120 -610 1320 -610 {lab=p3}
N 1120 -760 1120 -710 {lab=VDD}
N 1320 -760 1320 -710 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -560 0 0 {name=P10
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -560 0 0 {name=l42 sig_type=std_logic lab=PN}
N 1120 -560 1180 -560 {lab=VDD}
C {lab_pin.sym} 1180 -560 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 1120 -610 1120 -590 {lab=p3}
N 1120 -530 1120 -510 {lab=CRYN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -560 0 0 {name=P11
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -560 0 0 {name=l44 sig_type=std_logic lab=A}
N 1320 -560 1380 -560 {lab=VDD}
C {lab_pin.sym} 1380 -560 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 1320 -610 1320 -590 {lab=p3}
N 1320 -530 1320 -510 {lab=CRYN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -560 0 0 {name=P12
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -560 0 0 {name=l46 sig_type=std_logic lab=B}
N 1520 -560 1580 -560 {lab=VDD}
C {lab_pin.sym} 1580 -560 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 1520 -610 1520 -590 {lab=p3}
N 1520 -530 1520 -510 {lab=CRYN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -560 0 0 {name=P13
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -560 0 0 {name=l48 sig_type=std_logic lab=C}
N 1720 -560 1780 -560 {lab=VDD}
C {lab_pin.sym} 1780 -560 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1720 -610 1720 -590 {lab=p3}
N 1720 -530 1720 -510 {lab=CRYN}
N 1120 -610 1720 -610 {lab=p3}
N 1120 -510 1720 -510 {lab=CRYN}
C {lab_pin.sym} 1320 -610 0 1 {name=l50 sig_type=std_logic lab=p3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=N8
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -400 0 0 {name=l51 sig_type=std_logic lab=P}
N 1120 -400 1180 -400 {lab=VSS}
C {lab_pin.sym} 1180 -400 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 1120 -450 1120 -430 {lab=CRYN}
N 1120 -370 1120 -330 {lab=n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=N9
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1080 -300 0 0 {name=l53 sig_type=std_logic lab=CIN}
N 1120 -300 1180 -300 {lab=VSS}
C {lab_pin.sym} 1180 -300 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 1120 -350 1120 -330 {lab=n4}
N 1120 -270 1120 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=N10
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -400 0 0 {name=l55 sig_type=std_logic lab=PN}
N 1320 -400 1380 -400 {lab=VSS}
C {lab_pin.sym} 1380 -400 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 1320 -450 1320 -430 {lab=CRYN}
N 1320 -370 1320 -330 {lab=n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=N11
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -300 0 0 {name=l57 sig_type=std_logic lab=A}
N 1320 -300 1380 -300 {lab=VSS}
C {lab_pin.sym} 1380 -300 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 1320 -350 1320 -330 {lab=n5}
N 1320 -270 1320 -230 {lab=n6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=N12
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -200 0 0 {name=l59 sig_type=std_logic lab=B}
N 1320 -200 1380 -200 {lab=VSS}
C {lab_pin.sym} 1380 -200 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 1320 -250 1320 -230 {lab=n6}
N 1320 -170 1320 -130 {lab=n7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=N13
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -100 0 0 {name=l61 sig_type=std_logic lab=C}
N 1320 -100 1380 -100 {lab=VSS}
C {lab_pin.sym} 1380 -100 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 1320 -150 1320 -130 {lab=n7}
N 1320 -70 1320 0 {lab=VSS}
N 1120 -450 1320 -450 {lab=CRYN}
N 1120 -510 1120 -450 {lab=CRYN}
C {lab_pin.sym} 1320 -450 0 1 {name=l63 sig_type=std_logic lab=CRYN}
C {lab_pin.sym} 1120 -350 0 1 {name=l64 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1320 -350 0 1 {name=l65 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1320 -250 0 1 {name=l66 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1320 -150 0 1 {name=l67 sig_type=std_logic lab=n7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -660 0 0 {name=P14
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -660 0 0 {name=l68 sig_type=std_logic lab=CRYN}
N 1920 -660 1980 -660 {lab=VDD}
C {lab_pin.sym} 1980 -660 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -200 0 0 {name=N14
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1880 -200 0 0 {name=l70 sig_type=std_logic lab=CRYN}
N 1920 -200 1980 -200 {lab=VSS}
C {lab_pin.sym} 1980 -200 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 1920 -760 1920 -690 {lab=VDD}
N 1920 -630 1920 -230 {lab=CRY}
N 1920 -170 1920 0 {lab=VSS}
C {lab_pin.sym} 1920 -430 0 1 {name=l72 sig_type=std_logic lab=CRY}
C {ipin.sym} -440 -740 0 0 {name=p1 lab=A}
C {ipin.sym} -440 -700 0 0 {name=p2 lab=B}
C {ipin.sym} -440 -660 0 0 {name=p3 lab=C}
C {ipin.sym} -440 -620 0 0 {name=p4 lab=D}
C {ipin.sym} -440 -580 0 0 {name=p5 lab=X1}
C {ipin.sym} -440 -540 0 0 {name=p6 lab=X2}
C {ipin.sym} -440 -500 0 0 {name=p7 lab=P}
C {ipin.sym} -440 -460 0 0 {name=p8 lab=PN}
C {ipin.sym} -440 -420 0 0 {name=p9 lab=CIN}
C {opin.sym} -320 -740 0 0 {name=p10 lab=CRY}
C {opin.sym} -320 -700 0 0 {name=p11 lab=COUT}
C {iopin.sym} -200 -740 0 0 {name=p12 lab=VDD}
C {iopin.sym} -200 -700 0 0 {name=p13 lab=VSS}
