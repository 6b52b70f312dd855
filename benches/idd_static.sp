Static supply current of the ocstrip cells in every input state

* state timing
* A node left between two off devices (n3 of ocs_xnx2_1 with A and B high) charges through
* leakage alone and takes about 30 us to reach its rail at 25 C, so each state settles for 40 us.
.param settle=40u window=10u
.param slot={settle+window}
.param edge=50p

* tighten tolerances
* With the default node tolerance of about 1 mV, capacitor currents from that noise moved
* the worst state's average by up to 10%.
.options reltol=1e-5 vntol=1e-9 abstol=1e-15

* supply and one 0 V ammeter for each cell, positive into the cell
Vdd vdd 0 {vdd}
Vsense_xnx2 vdd vdd_xnx2 0
Vsense_mux2t vdd vdd_mux2t 0
Vsense_fa vdd vdd_fa 0
Vsense_cmp42e vdd vdd_cmp42e 0

* convert supply currents to voltages, 1 V per nA
Hidd_xnx2 idd_xnx2 0 Vsense_xnx2 1e9
Hidd_mux2t idd_mux2t 0 Vsense_mux2t 1e9
Hidd_fa idd_fa 0 Vsense_fa 1e9
Hidd_cmp42e idd_cmp42e 0 Vsense_cmp42e 1e9

* count input states, bit 0 toggling every slot
Vbit0 bit0 0 pulse(0 {vdd} {1*slot} {edge} {edge} {1*slot-edge} {2*slot})
Vbit1 bit1 0 pulse(0 {vdd} {2*slot} {edge} {edge} {2*slot-edge} {4*slot})
Vbit2 bit2 0 pulse(0 {vdd} {4*slot} {edge} {edge} {4*slot-edge} {8*slot})
Vbit3 bit3 0 pulse(0 {vdd} {8*slot} {edge} {edge} {8*slot-edge} {16*slot})
Vbit4 bit4 0 pulse(0 {vdd} {16*slot} {edge} {edge} {16*slot-edge} {32*slot})

* cells, first input on the highest bit, so state k is held in slot k
Xxnx2 bit1 bit0 xnx2_x xnx2_xn vdd_xnx2 0 ocs_xnx2_1
Xmux2t bit2 bit1 bit0 mux2t_x vdd_mux2t 0 ocs_mux2t_1
Xfa bit2 bit1 bit0 fa_sum fa_cout vdd_fa 0 ocs_fa_1
Xcmp42e bit4 bit3 bit2 bit1 bit0 cmp42e_sum cmp42e_cry cmp42e_cout vdd_cmp42e 0 ocs_cmp42e_1

* output loads
Cxnx2_x xnx2_x 0 2f
Cxnx2_xn xnx2_xn 0 2f
Cmux2t_x mux2t_x 0 2f
Cfa_sum fa_sum 0 2f
Cfa_cout fa_cout 0 2f
Ccmp42e_sum cmp42e_sum 0 2f
Ccmp42e_cry cmp42e_cry 0 2f
Ccmp42e_cout cmp42e_cout 0 2f

.tran {slot/100} {32*slot}

* average each state over its window in nA, then take each cell's worst and mean

* xnx2, 4 states
.meas tran xnx2_s0_na avg v(idd_xnx2) from={0*slot+settle} to={1*slot}
.meas tran xnx2_s1_na avg v(idd_xnx2) from={1*slot+settle} to={2*slot}
.meas tran xnx2_s2_na avg v(idd_xnx2) from={2*slot+settle} to={3*slot}
.meas tran xnx2_s3_na avg v(idd_xnx2) from={3*slot+settle} to={4*slot}
.meas tran xnx2_idd_max_na param='max(max(xnx2_s0_na, xnx2_s1_na), max(xnx2_s2_na, xnx2_s3_na))'
.meas tran xnx2_idd_mean_na param='(xnx2_s0_na + xnx2_s1_na + xnx2_s2_na + xnx2_s3_na) / 4'

* mux2t, 8 states
.meas tran mux2t_s0_na avg v(idd_mux2t) from={0*slot+settle} to={1*slot}
.meas tran mux2t_s1_na avg v(idd_mux2t) from={1*slot+settle} to={2*slot}
.meas tran mux2t_s2_na avg v(idd_mux2t) from={2*slot+settle} to={3*slot}
.meas tran mux2t_s3_na avg v(idd_mux2t) from={3*slot+settle} to={4*slot}
.meas tran mux2t_s4_na avg v(idd_mux2t) from={4*slot+settle} to={5*slot}
.meas tran mux2t_s5_na avg v(idd_mux2t) from={5*slot+settle} to={6*slot}
.meas tran mux2t_s6_na avg v(idd_mux2t) from={6*slot+settle} to={7*slot}
.meas tran mux2t_s7_na avg v(idd_mux2t) from={7*slot+settle} to={8*slot}
.meas tran mux2t_idd_max_na param='max(max(max(mux2t_s0_na, mux2t_s1_na), max(mux2t_s2_na, mux2t_s3_na)), max(max(mux2t_s4_na, mux2t_s5_na), max(mux2t_s6_na, mux2t_s7_na)))'
.meas tran mux2t_idd_mean_na param='(mux2t_s0_na + mux2t_s1_na + mux2t_s2_na + mux2t_s3_na +
+ mux2t_s4_na + mux2t_s5_na + mux2t_s6_na + mux2t_s7_na) / 8'

* fa, 8 states
.meas tran fa_s0_na avg v(idd_fa) from={0*slot+settle} to={1*slot}
.meas tran fa_s1_na avg v(idd_fa) from={1*slot+settle} to={2*slot}
.meas tran fa_s2_na avg v(idd_fa) from={2*slot+settle} to={3*slot}
.meas tran fa_s3_na avg v(idd_fa) from={3*slot+settle} to={4*slot}
.meas tran fa_s4_na avg v(idd_fa) from={4*slot+settle} to={5*slot}
.meas tran fa_s5_na avg v(idd_fa) from={5*slot+settle} to={6*slot}
.meas tran fa_s6_na avg v(idd_fa) from={6*slot+settle} to={7*slot}
.meas tran fa_s7_na avg v(idd_fa) from={7*slot+settle} to={8*slot}
.meas tran fa_idd_max_na param='max(max(max(fa_s0_na, fa_s1_na), max(fa_s2_na, fa_s3_na)), max(max(fa_s4_na, fa_s5_na), max(fa_s6_na, fa_s7_na)))'
.meas tran fa_idd_mean_na param='(fa_s0_na + fa_s1_na + fa_s2_na + fa_s3_na +
+ fa_s4_na + fa_s5_na + fa_s6_na + fa_s7_na) / 8'

* cmp42e, 32 states
.meas tran cmp42e_s0_na avg v(idd_cmp42e) from={0*slot+settle} to={1*slot}
.meas tran cmp42e_s1_na avg v(idd_cmp42e) from={1*slot+settle} to={2*slot}
.meas tran cmp42e_s2_na avg v(idd_cmp42e) from={2*slot+settle} to={3*slot}
.meas tran cmp42e_s3_na avg v(idd_cmp42e) from={3*slot+settle} to={4*slot}
.meas tran cmp42e_s4_na avg v(idd_cmp42e) from={4*slot+settle} to={5*slot}
.meas tran cmp42e_s5_na avg v(idd_cmp42e) from={5*slot+settle} to={6*slot}
.meas tran cmp42e_s6_na avg v(idd_cmp42e) from={6*slot+settle} to={7*slot}
.meas tran cmp42e_s7_na avg v(idd_cmp42e) from={7*slot+settle} to={8*slot}
.meas tran cmp42e_s8_na avg v(idd_cmp42e) from={8*slot+settle} to={9*slot}
.meas tran cmp42e_s9_na avg v(idd_cmp42e) from={9*slot+settle} to={10*slot}
.meas tran cmp42e_s10_na avg v(idd_cmp42e) from={10*slot+settle} to={11*slot}
.meas tran cmp42e_s11_na avg v(idd_cmp42e) from={11*slot+settle} to={12*slot}
.meas tran cmp42e_s12_na avg v(idd_cmp42e) from={12*slot+settle} to={13*slot}
.meas tran cmp42e_s13_na avg v(idd_cmp42e) from={13*slot+settle} to={14*slot}
.meas tran cmp42e_s14_na avg v(idd_cmp42e) from={14*slot+settle} to={15*slot}
.meas tran cmp42e_s15_na avg v(idd_cmp42e) from={15*slot+settle} to={16*slot}
.meas tran cmp42e_s16_na avg v(idd_cmp42e) from={16*slot+settle} to={17*slot}
.meas tran cmp42e_s17_na avg v(idd_cmp42e) from={17*slot+settle} to={18*slot}
.meas tran cmp42e_s18_na avg v(idd_cmp42e) from={18*slot+settle} to={19*slot}
.meas tran cmp42e_s19_na avg v(idd_cmp42e) from={19*slot+settle} to={20*slot}
.meas tran cmp42e_s20_na avg v(idd_cmp42e) from={20*slot+settle} to={21*slot}
.meas tran cmp42e_s21_na avg v(idd_cmp42e) from={21*slot+settle} to={22*slot}
.meas tran cmp42e_s22_na avg v(idd_cmp42e) from={22*slot+settle} to={23*slot}
.meas tran cmp42e_s23_na avg v(idd_cmp42e) from={23*slot+settle} to={24*slot}
.meas tran cmp42e_s24_na avg v(idd_cmp42e) from={24*slot+settle} to={25*slot}
.meas tran cmp42e_s25_na avg v(idd_cmp42e) from={25*slot+settle} to={26*slot}
.meas tran cmp42e_s26_na avg v(idd_cmp42e) from={26*slot+settle} to={27*slot}
.meas tran cmp42e_s27_na avg v(idd_cmp42e) from={27*slot+settle} to={28*slot}
.meas tran cmp42e_s28_na avg v(idd_cmp42e) from={28*slot+settle} to={29*slot}
.meas tran cmp42e_s29_na avg v(idd_cmp42e) from={29*slot+settle} to={30*slot}
.meas tran cmp42e_s30_na avg v(idd_cmp42e) from={30*slot+settle} to={31*slot}
.meas tran cmp42e_s31_na avg v(idd_cmp42e) from={31*slot+settle} to={32*slot}
.meas tran cmp42e_idd_max_na param='max(max(max(max(max(cmp42e_s0_na, cmp42e_s1_na), max(cmp42e_s2_na, cmp42e_s3_na)), max(max(cmp42e_s4_na, cmp42e_s5_na), max(cmp42e_s6_na, cmp42e_s7_na))),
+ max(max(max(cmp42e_s8_na, cmp42e_s9_na), max(cmp42e_s10_na, cmp42e_s11_na)), max(max(cmp42e_s12_na, cmp42e_s13_na), max(cmp42e_s14_na, cmp42e_s15_na)))),
+ max(max(max(max(cmp42e_s16_na, cmp42e_s17_na), max(cmp42e_s18_na, cmp42e_s19_na)), max(max(cmp42e_s20_na, cmp42e_s21_na), max(cmp42e_s22_na, cmp42e_s23_na))),
+ max(max(max(cmp42e_s24_na, cmp42e_s25_na), max(cmp42e_s26_na, cmp42e_s27_na)), max(max(cmp42e_s28_na, cmp42e_s29_na), max(cmp42e_s30_na, cmp42e_s31_na)))))'
.meas tran cmp42e_idd_mean_na param='(cmp42e_s0_na + cmp42e_s1_na + cmp42e_s2_na + cmp42e_s3_na +
+ cmp42e_s4_na + cmp42e_s5_na + cmp42e_s6_na + cmp42e_s7_na +
+ cmp42e_s8_na + cmp42e_s9_na + cmp42e_s10_na + cmp42e_s11_na +
+ cmp42e_s12_na + cmp42e_s13_na + cmp42e_s14_na + cmp42e_s15_na +
+ cmp42e_s16_na + cmp42e_s17_na + cmp42e_s18_na + cmp42e_s19_na +
+ cmp42e_s20_na + cmp42e_s21_na + cmp42e_s22_na + cmp42e_s23_na +
+ cmp42e_s24_na + cmp42e_s25_na + cmp42e_s26_na + cmp42e_s27_na +
+ cmp42e_s28_na + cmp42e_s29_na + cmp42e_s30_na + cmp42e_s31_na) / 32'

.end
