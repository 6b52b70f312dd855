v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocs_mux2t_1: X = S ? A1 : A0} -40 -900 0 0 0.5 0.5 {}
T {input inverters} 60 -640 0 0 0.4 0.4 {}
T {transmission gates} 860 -640 0 0 0.4 0.4 {}
T {output inverter} 1220 -640 0 0 0.4 0.4 {}
N 600 -680 1340 -680 {lab=VDD}
N 600 0 1340 0 {lab=VSS}
N 120 -680 120 -570 {lab=VDD}
N 120 -130 120 0 {lab=VSS}
N 120 -510 120 -190 {lab=D0}
N 40 -540 80 -540 {lab=A0}
N 40 -540 40 -160 {lab=A0}
N 40 -160 80 -160 {lab=A0}
N 120 -540 180 -540 {lab=VDD}
N 120 -160 180 -160 {lab=VSS}
N 360 -680 360 -570 {lab=VDD}
N 360 -130 360 0 {lab=VSS}
N 360 -510 360 -190 {lab=D1}
N 280 -540 320 -540 {lab=A1}
N 280 -540 280 -160 {lab=A1}
N 280 -160 320 -160 {lab=A1}
N 360 -540 420 -540 {lab=VDD}
N 360 -160 420 -160 {lab=VSS}
N 600 -680 600 -570 {lab=VDD}
N 600 -130 600 0 {lab=VSS}
N 600 -510 600 -190 {lab=SN}
N 520 -540 560 -540 {lab=S}
N 520 -540 520 -160 {lab=S}
N 520 -160 560 -160 {lab=S}
N 600 -540 660 -540 {lab=VDD}
N 600 -160 660 -160 {lab=VSS}
N 900 -520 900 -490 {lab=D0}
N 900 -520 1100 -520 {lab=D0}
N 1100 -520 1100 -490 {lab=D0}
N 900 -430 900 -400 {lab=M}
N 900 -400 1000 -400 {lab=M}
N 1000 -400 1100 -400 {lab=M}
N 1100 -430 1100 -400 {lab=M}
N 900 -300 900 -270 {lab=M}
N 900 -300 1000 -300 {lab=M}
N 1000 -300 1100 -300 {lab=M}
N 1100 -300 1100 -270 {lab=M}
N 1000 -400 1000 -340 {lab=M}
N 1000 -340 1000 -300 {lab=M}
N 900 -210 900 -180 {lab=D1}
N 900 -180 1100 -180 {lab=D1}
N 1100 -210 1100 -180 {lab=D1}
N 1100 -460 1160 -460 {lab=VDD}
N 1100 -240 1160 -240 {lab=VDD}
N 900 -460 960 -460 {lab=VSS}
N 900 -240 960 -240 {lab=VSS}
N 1340 -680 1340 -570 {lab=VDD}
N 1340 -130 1340 0 {lab=VSS}
N 1340 -510 1340 -190 {lab=X}
N 1260 -540 1300 -540 {lab=M}
N 1260 -540 1260 -340 {lab=M}
N 1260 -340 1260 -160 {lab=M}
N 1260 -160 1300 -160 {lab=M}
N 1340 -540 1400 -540 {lab=VDD}
N 1340 -160 1400 -160 {lab=VSS}
N 1000 -340 1260 -340 {lab=M}
N -40 -680 120 -680 {lab=VDD}
N -40 0 120 0 {lab=VSS}
N 120 -680 360 -680 {lab=VDD}
N 120 0 360 0 {lab=VSS}
N 360 -680 600 -680 {lab=VDD}
N 360 0 600 0 {lab=VSS}
C {ipin.sym} 0 -820 0 0 {name=p1 lab=A0}
C {ipin.sym} 0 -780 0 0 {name=p2 lab=A1}
C {ipin.sym} 0 -740 0 0 {name=p3 lab=S}
C {opin.sym} 60 -820 0 0 {name=p4 lab=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -160 0 0 {name=N1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -340 0 1 {name=l3 sig_type=std_logic lab=D0}
C {lab_pin.sym} 180 -540 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -160 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 -340 0 0 {name=l6 sig_type=std_logic lab=A0}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -540 0 0 {name=P2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -160 0 0 {name=N2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -340 0 1 {name=l7 sig_type=std_logic lab=D1}
C {lab_pin.sym} 420 -540 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -160 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -340 0 0 {name=l10 sig_type=std_logic lab=A1}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -540 0 0 {name=P3
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -160 0 0 {name=N3
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -340 0 1 {name=l11 sig_type=std_logic lab=SN}
C {lab_pin.sym} 660 -540 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -160 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -340 0 0 {name=l14 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -460 0 0 {name=N4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -460 0 0 {name=P4
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -240 0 0 {name=N5
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -240 0 0 {name=P5
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 -520 0 0 {name=l15 sig_type=std_logic lab=D0}
C {lab_pin.sym} 900 -180 0 0 {name=l16 sig_type=std_logic lab=D1}
C {lab_pin.sym} 860 -460 0 0 {name=l17 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1060 -460 0 0 {name=l18 sig_type=std_logic lab=S}
C {lab_pin.sym} 860 -240 0 0 {name=l19 sig_type=std_logic lab=S}
C {lab_pin.sym} 1060 -240 0 0 {name=l20 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1160 -460 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -240 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -460 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -240 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -540 0 0 {name=P6
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -160 0 0 {name=N6
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -340 0 1 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 1400 -540 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -160 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -340 0 1 {name=l28 sig_type=std_logic lab=M}
