v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocs_xnx2_1: X = A ^ B, XN = !(A ^ B)} -40 -900 0 0 0.5 0.5 {}
T {NAND2 to M} 60 -640 0 0 0.4 0.4 {}
T {OAI21 to XN} 520 -640 0 0 0.4 0.4 {}
T {XN to X} 1040 -640 0 0 0.4 0.4 {}
N 780 -680 1100 -680 {lab=VDD}
N 780 0 1100 0 {lab=VSS}
N 120 -680 120 -570 {lab=VDD}
N 320 -680 320 -570 {lab=VDD}
N 120 -510 120 -440 {lab=M}
N 120 -440 320 -440 {lab=M}
N 320 -510 320 -440 {lab=M}
N 320 -440 320 -350 {lab=M}
N 320 -290 320 -190 {lab=n1}
N 320 -130 320 0 {lab=VSS}
N 120 -540 180 -540 {lab=VDD}
N 320 -540 380 -540 {lab=VDD}
N 320 -320 380 -320 {lab=VSS}
N 320 -160 380 -160 {lab=VSS}
N 580 -680 580 -590 {lab=VDD}
N 780 -680 780 -590 {lab=VDD}
N 580 -530 580 -470 {lab=n3}
N 580 -410 580 -360 {lab=XN}
N 780 -530 780 -360 {lab=XN}
N 580 -360 780 -360 {lab=XN}
N 580 -360 580 -310 {lab=XN}
N 780 -360 780 -310 {lab=XN}
N 580 -250 580 -200 {lab=n2}
N 580 -200 780 -200 {lab=n2}
N 780 -250 780 -200 {lab=n2}
N 780 -200 780 -150 {lab=n2}
N 780 -90 780 0 {lab=VSS}
N 580 -560 640 -560 {lab=VDD}
N 580 -440 640 -440 {lab=VDD}
N 780 -560 840 -560 {lab=VDD}
N 580 -280 640 -280 {lab=VSS}
N 780 -280 840 -280 {lab=VSS}
N 780 -120 840 -120 {lab=VSS}
N 1100 -680 1100 -570 {lab=VDD}
N 1100 -130 1100 0 {lab=VSS}
N 1100 -510 1100 -190 {lab=X}
N 1020 -540 1060 -540 {lab=XN}
N 1020 -540 1020 -160 {lab=XN}
N 1020 -160 1060 -160 {lab=XN}
N 1100 -540 1160 -540 {lab=VDD}
N 1100 -160 1160 -160 {lab=VSS}
N -40 -680 120 -680 {lab=VDD}
N 120 -680 320 -680 {lab=VDD}
N -40 0 320 0 {lab=VSS}
N 320 -680 580 -680 {lab=VDD}
N 580 -680 780 -680 {lab=VDD}
N 320 0 780 0 {lab=VSS}
C {ipin.sym} 0 -820 0 0 {name=p1 lab=A}
C {ipin.sym} 0 -780 0 0 {name=p2 lab=B}
C {opin.sym} 60 -820 0 0 {name=p3 lab=X}
C {opin.sym} 60 -780 0 0 {name=p4 lab=XN}
C {iopin.sym} 160 -820 0 0 {name=p5 lab=VDD}
C {iopin.sym} 160 -780 0 0 {name=p6 lab=VSS}
C {lab_pin.sym} -40 -680 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -540 0 0 {name=P1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -540 0 0 {name=P2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -320 0 0 {name=N1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=N2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -240 0 1 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 120 -440 0 0 {name=l4 sig_type=std_logic lab=M}
C {lab_pin.sym} 80 -540 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 -540 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 280 -320 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 -160 0 0 {name=l8 sig_type=std_logic lab=B}
C {lab_pin.sym} 180 -540 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -540 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -320 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -160 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -560 0 0 {name=P3
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -440 0 0 {name=P4
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -560 0 0 {name=P5
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -280 0 0 {name=N3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -280 0 0 {name=N4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -120 0 0 {name=N5
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -500 0 1 {name=l13 sig_type=std_logic lab=n3}
C {lab_pin.sym} 580 -200 0 0 {name=l14 sig_type=std_logic lab=n2}
C {lab_pin.sym} 780 -360 0 1 {name=l15 sig_type=std_logic lab=XN}
C {lab_pin.sym} 540 -560 0 0 {name=l16 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 -440 0 0 {name=l17 sig_type=std_logic lab=B}
C {lab_pin.sym} 740 -560 0 0 {name=l18 sig_type=std_logic lab=M}
C {lab_pin.sym} 540 -280 0 0 {name=l19 sig_type=std_logic lab=A}
C {lab_pin.sym} 740 -280 0 0 {name=l20 sig_type=std_logic lab=B}
C {lab_pin.sym} 740 -120 0 0 {name=l21 sig_type=std_logic lab=M}
C {lab_pin.sym} 640 -560 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 -440 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -560 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 -280 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -280 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -120 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -540 0 0 {name=P6
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -160 0 0 {name=N6
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -340 0 0 {name=l28 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1100 -340 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 1160 -540 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -160 0 1 {name=l31 sig_type=std_logic lab=VSS}
