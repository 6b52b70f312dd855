v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocs_case_cmp42e: even 4-2 compressor, SUM = P ^ CIN, CRY = P ? CIN : (k == 4), COUT = k >= 2, with P = A ^ B ^ C ^ D, k = A + B + C + D} -40 -900 0 0 0.5 0.5 {}
C {cells/ocs_xnx2_1/ocs_xnx2_1.sym} 200 -600 0 0 {name=x1}
C {lab_pin.sym} 140 -620 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 140 -580 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 260 -620 0 1 {name=l3 sig_type=std_logic lab=X1}
C {lab_pin.sym} 260 -580 0 1 {name=l4 sig_type=std_logic lab=N1}
C {lab_pin.sym} 200 -660 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -540 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {cells/ocs_xnx2_1/ocs_xnx2_1.sym} 200 -400 0 0 {name=x2}
C {lab_pin.sym} 140 -420 0 0 {name=l7 sig_type=std_logic lab=C}
C {lab_pin.sym} 140 -380 0 0 {name=l8 sig_type=std_logic lab=D}
C {lab_pin.sym} 260 -420 0 1 {name=l9 sig_type=std_logic lab=X2}
C {lab_pin.sym} 260 -380 0 1 {name=l10 sig_type=std_logic lab=N2}
C {lab_pin.sym} 200 -460 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -340 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {cells/ocs_xnx2_1/ocs_xnx2_1.sym} 500 -500 0 0 {name=x3}
C {lab_pin.sym} 440 -520 0 0 {name=l13 sig_type=std_logic lab=X1}
C {lab_pin.sym} 440 -480 0 0 {name=l14 sig_type=std_logic lab=X2}
C {lab_pin.sym} 560 -520 0 1 {name=l15 sig_type=std_logic lab=P}
C {lab_pin.sym} 560 -480 0 1 {name=l16 sig_type=std_logic lab=PN}
C {lab_pin.sym} 500 -560 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -440 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {cells/ocs_mux2t_1/ocs_mux2t_1.sym} 800 -600 0 0 {name=x4}
C {lab_pin.sym} 740 -620 0 0 {name=l19 sig_type=std_logic lab=P}
C {lab_pin.sym} 740 -600 0 0 {name=l20 sig_type=std_logic lab=PN}
C {lab_pin.sym} 740 -580 0 0 {name=l21 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 860 -600 0 1 {name=l22 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 800 -660 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -540 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {tests/cases/cells/ocs_case_cmp42e/ocs_case_cmp42e_maj.sym} 800 -250 0 0 {name=x5}
C {lab_pin.sym} 740 -330 0 0 {name=l25 sig_type=std_logic lab=A}
C {lab_pin.sym} 740 -310 0 0 {name=l26 sig_type=std_logic lab=B}
C {lab_pin.sym} 740 -290 0 0 {name=l27 sig_type=std_logic lab=C}
C {lab_pin.sym} 740 -270 0 0 {name=l28 sig_type=std_logic lab=D}
C {lab_pin.sym} 740 -250 0 0 {name=l29 sig_type=std_logic lab=X1}
C {lab_pin.sym} 740 -230 0 0 {name=l30 sig_type=std_logic lab=X2}
C {lab_pin.sym} 740 -210 0 0 {name=l31 sig_type=std_logic lab=P}
C {lab_pin.sym} 740 -190 0 0 {name=l32 sig_type=std_logic lab=PN}
C {lab_pin.sym} 740 -170 0 0 {name=l33 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 860 -270 0 1 {name=l34 sig_type=std_logic lab=CRY}
C {lab_pin.sym} 860 -230 0 1 {name=l35 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 800 -370 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -130 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 -820 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -780 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=C}
C {ipin.sym} -400 -700 0 0 {name=p4 lab=D}
C {ipin.sym} -400 -660 0 0 {name=p5 lab=CIN}
C {opin.sym} -280 -820 0 0 {name=p6 lab=SUM}
C {opin.sym} -280 -780 0 0 {name=p7 lab=CRY}
C {opin.sym} -280 -740 0 0 {name=p8 lab=COUT}
C {iopin.sym} -160 -820 0 0 {name=p9 lab=VDD}
C {iopin.sym} -160 -780 0 0 {name=p10 lab=VSS}
