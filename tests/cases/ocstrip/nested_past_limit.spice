* Fault: ten copies of ten copies, sixteen levels deep, flatten to 2e16 devices
.subckt level0 A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
.subckt level1 A Y VDD VSS
X1 A Y VDD VSS level0
X2 A Y VDD VSS level0
X3 A Y VDD VSS level0
X4 A Y VDD VSS level0
X5 A Y VDD VSS level0
X6 A Y VDD VSS level0
X7 A Y VDD VSS level0
X8 A Y VDD VSS level0
X9 A Y VDD VSS level0
X10 A Y VDD VSS level0
.ends
.subckt level2 A Y VDD VSS
X1 A Y VDD VSS level1
X2 A Y VDD VSS level1
X3 A Y VDD VSS level1
X4 A Y VDD VSS level1
X5 A Y VDD VSS level1
X6 A Y VDD VSS level1
X7 A Y VDD VSS level1
X8 A Y VDD VSS level1
X9 A Y VDD VSS level1
X10 A Y VDD VSS level1
.ends
.subckt level3 A Y VDD VSS
X1 A Y VDD VSS level2
X2 A Y VDD VSS level2
X3 A Y VDD VSS level2
X4 A Y VDD VSS level2
X5 A Y VDD VSS level2
X6 A Y VDD VSS level2
X7 A Y VDD VSS level2
X8 A Y VDD VSS level2
X9 A Y VDD VSS level2
X10 A Y VDD VSS level2
.ends
.subckt level4 A Y VDD VSS
X1 A Y VDD VSS level3
X2 A Y VDD VSS level3
X3 A Y VDD VSS level3
X4 A Y VDD VSS level3
X5 A Y VDD VSS level3
X6 A Y VDD VSS level3
X7 A Y VDD VSS level3
X8 A Y VDD VSS level3
X9 A Y VDD VSS level3
X10 A Y VDD VSS level3
.ends
.subckt level5 A Y VDD VSS
X1 A Y VDD VSS level4
X2 A Y VDD VSS level4
X3 A Y VDD VSS level4
X4 A Y VDD VSS level4
X5 A Y VDD VSS level4
X6 A Y VDD VSS level4
X7 A Y VDD VSS level4
X8 A Y VDD VSS level4
X9 A Y VDD VSS level4
X10 A Y VDD VSS level4
.ends
.subckt level6 A Y VDD VSS
X1 A Y VDD VSS level5
X2 A Y VDD VSS level5
X3 A Y VDD VSS level5
X4 A Y VDD VSS level5
X5 A Y VDD VSS level5
X6 A Y VDD VSS level5
X7 A Y VDD VSS level5
X8 A Y VDD VSS level5
X9 A Y VDD VSS level5
X10 A Y VDD VSS level5
.ends
.subckt level7 A Y VDD VSS
X1 A Y VDD VSS level6
X2 A Y VDD VSS level6
X3 A Y VDD VSS level6
X4 A Y VDD VSS level6
X5 A Y VDD VSS level6
X6 A Y VDD VSS level6
X7 A Y VDD VSS level6
X8 A Y VDD VSS level6
X9 A Y VDD VSS level6
X10 A Y VDD VSS level6
.ends
.subckt level8 A Y VDD VSS
X1 A Y VDD VSS level7
X2 A Y VDD VSS level7
X3 A Y VDD VSS level7
X4 A Y VDD VSS level7
X5 A Y VDD VSS level7
X6 A Y VDD VSS level7
X7 A Y VDD VSS level7
X8 A Y VDD VSS level7
X9 A Y VDD VSS level7
X10 A Y VDD VSS level7
.ends
.subckt level9 A Y VDD VSS
X1 A Y VDD VSS level8
X2 A Y VDD VSS level8
X3 A Y VDD VSS level8
X4 A Y VDD VSS level8
X5 A Y VDD VSS level8
X6 A Y VDD VSS level8
X7 A Y VDD VSS level8
X8 A Y VDD VSS level8
X9 A Y VDD VSS level8
X10 A Y VDD VSS level8
.ends
.subckt level10 A Y VDD VSS
X1 A Y VDD VSS level9
X2 A Y VDD VSS level9
X3 A Y VDD VSS level9
X4 A Y VDD VSS level9
X5 A Y VDD VSS level9
X6 A Y VDD VSS level9
X7 A Y VDD VSS level9
X8 A Y VDD VSS level9
X9 A Y VDD VSS level9
X10 A Y VDD VSS level9
.ends
.subckt level11 A Y VDD VSS
X1 A Y VDD VSS level10
X2 A Y VDD VSS level10
X3 A Y VDD VSS level10
X4 A Y VDD VSS level10
X5 A Y VDD VSS level10
X6 A Y VDD VSS level10
X7 A Y VDD VSS level10
X8 A Y VDD VSS level10
X9 A Y VDD VSS level10
X10 A Y VDD VSS level10
.ends
.subckt level12 A Y VDD VSS
X1 A Y VDD VSS level11
X2 A Y VDD VSS level11
X3 A Y VDD VSS level11
X4 A Y VDD VSS level11
X5 A Y VDD VSS level11
X6 A Y VDD VSS level11
X7 A Y VDD VSS level11
X8 A Y VDD VSS level11
X9 A Y VDD VSS level11
X10 A Y VDD VSS level11
.ends
.subckt level13 A Y VDD VSS
X1 A Y VDD VSS level12
X2 A Y VDD VSS level12
X3 A Y VDD VSS level12
X4 A Y VDD VSS level12
X5 A Y VDD VSS level12
X6 A Y VDD VSS level12
X7 A Y VDD VSS level12
X8 A Y VDD VSS level12
X9 A Y VDD VSS level12
X10 A Y VDD VSS level12
.ends
.subckt level14 A Y VDD VSS
X1 A Y VDD VSS level13
X2 A Y VDD VSS level13
X3 A Y VDD VSS level13
X4 A Y VDD VSS level13
X5 A Y VDD VSS level13
X6 A Y VDD VSS level13
X7 A Y VDD VSS level13
X8 A Y VDD VSS level13
X9 A Y VDD VSS level13
X10 A Y VDD VSS level13
.ends
.subckt level15 A Y VDD VSS
X1 A Y VDD VSS level14
X2 A Y VDD VSS level14
X3 A Y VDD VSS level14
X4 A Y VDD VSS level14
X5 A Y VDD VSS level14
X6 A Y VDD VSS level14
X7 A Y VDD VSS level14
X8 A Y VDD VSS level14
X9 A Y VDD VSS level14
X10 A Y VDD VSS level14
.ends
.subckt nested_past_limit A Y VDD VSS
X1 A Y VDD VSS level15
X2 A Y VDD VSS level15
X3 A Y VDD VSS level15
X4 A Y VDD VSS level15
X5 A Y VDD VSS level15
X6 A Y VDD VSS level15
X7 A Y VDD VSS level15
X8 A Y VDD VSS level15
X9 A Y VDD VSS level15
X10 A Y VDD VSS level15
.ends
