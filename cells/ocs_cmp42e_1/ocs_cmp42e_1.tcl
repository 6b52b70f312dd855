# ocs_cmp42e_1 pins and functions

set circuit "three XOR/XNOR modules with their NAND2 node (A and B, C and D, then X1 and X2 to P and PN), NAND3 of the three NAND nodes to COUT, a transmission-gate pair selected by CIN between P and PN with an inverter to SUM, and an AOI of P, CN, PN and the two input NAND nodes to CRY"
set pins {
    A    {direction input}
    B    {direction input}
    C    {direction input}
    D    {direction input}
    CIN  {direction input}
    SUM  {direction output function "(A^B^C^D^CIN)"}
    CRY  {direction output function "((A^B^C^D)*CIN)+(!(A^B^C^D)*A*B*C*D)"}
    COUT {direction output function "(A*B)+(A*C)+(A*D)+(B*C)+(B*D)+(C*D)"}
}
