# ocs_xnx2_1 pins and functions

set circuit "static CMOS: NAND2, OAI21 to XN, inverter to X"
set pins {
    A  {direction input}
    B  {direction input}
    X  {direction output function "(A^B)"}
    XN {direction output function "!(A^B)"}
}
