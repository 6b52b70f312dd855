v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocs_cmp42e_1: even 4-2 compressor, SUM = P ^ CIN, CRY = P ? CIN : (k == 4), COUT = k >= 2, with P = A ^ B ^ C ^ D, k = A + B + C + D} -40 -900 0 0 0.5 0.5 {}
T {MAB = !(A B), MCD = !(C D), M3 = !(X1 X2), so COUT = !(MAB MCD M3) and k == 4 is !(MAB + MCD)} -40 -860 0 0 0.4 0.4 {}
C {cells/ocs_cmp42e_1/ocs_cmp42e_1_xm.sym} 200 -600 0 0 {name=x1}
C {lab_pin.sym} 140 -630 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 140 -580 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 260 -640 0 1 {name=l3 sig_type=std_logic lab=X1}
C {lab_pin.sym} 260 -600 0 1 {name=l4 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 260 -560 0 1 {name=l5 sig_type=std_logic lab=MAB}
C {lab_pin.sym} 200 -700 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -500 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {cells/ocs_cmp42e_1/ocs_cmp42e_1_xm.sym} 200 -300 0 0 {name=x2}
C {lab_pin.sym} 140 -330 0 0 {name=l8 sig_type=std_logic lab=C}
C {lab_pin.sym} 140 -280 0 0 {name=l9 sig_type=std_logic lab=D}
C {lab_pin.sym} 260 -340 0 1 {name=l10 sig_type=std_logic lab=X2}
C {lab_pin.sym} 260 -300 0 1 {name=l11 sig_type=std_logic lab=X2N}
C {lab_pin.sym} 260 -260 0 1 {name=l12 sig_type=std_logic lab=MCD}
C {lab_pin.sym} 200 -400 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {cells/ocs_cmp42e_1/ocs_cmp42e_1_xm.sym} 500 -450 0 0 {name=x3}
C {lab_pin.sym} 440 -480 0 0 {name=l15 sig_type=std_logic lab=X1}
C {lab_pin.sym} 440 -430 0 0 {name=l16 sig_type=std_logic lab=X2}
C {lab_pin.sym} 560 -490 0 1 {name=l17 sig_type=std_logic lab=P}
C {lab_pin.sym} 560 -450 0 1 {name=l18 sig_type=std_logic lab=PN}
C {lab_pin.sym} 560 -410 0 1 {name=l19 sig_type=std_logic lab=M3}
C {lab_pin.sym} 500 -550 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -350 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {cells/ocs_cmp42e_1/ocs_cmp42e_1_out.sym} 850 -450 0 0 {name=x4}
C {lab_pin.sym} 790 -550 0 0 {name=l22 sig_type=std_logic lab=MAB}
C {lab_pin.sym} 790 -510 0 0 {name=l23 sig_type=std_logic lab=MCD}
C {lab_pin.sym} 790 -470 0 0 {name=l24 sig_type=std_logic lab=M3}
C {lab_pin.sym} 790 -430 0 0 {name=l25 sig_type=std_logic lab=P}
C {lab_pin.sym} 790 -390 0 0 {name=l26 sig_type=std_logic lab=PN}
C {lab_pin.sym} 790 -350 0 0 {name=l27 sig_type=std_logic lab=CIN}
C {lab_pin.sym} 910 -520 0 1 {name=l28 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 910 -450 0 1 {name=l29 sig_type=std_logic lab=CRY}
C {lab_pin.sym} 910 -380 0 1 {name=l30 sig_type=std_logic lab=COUT}
C {lab_pin.sym} 850 -610 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 -290 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 -780 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -740 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -700 0 0 {name=p3 lab=C}
C {ipin.sym} -400 -660 0 0 {name=p4 lab=D}
C {ipin.sym} -400 -620 0 0 {name=p5 lab=CIN}
C {opin.sym} -280 -780 0 0 {name=p6 lab=SUM}
C {opin.sym} -280 -740 0 0 {name=p7 lab=CRY}
C {opin.sym} -280 -700 0 0 {name=p8 lab=COUT}
C {iopin.sym} -160 -780 0 0 {name=p9 lab=VDD}
C {iopin.sym} -160 -740 0 0 {name=p10 lab=VSS}
