# ocs_fa_1 pins and functions

set circuit "XOR/XNOR module (NAND2 to M, OAI21 to XN, inverter to X), a transmission-gate pair selected by CIN between X and XN with an inverter to SUM, and an OAI21 of M, CN and XN to COUT"
set pins {
    A    {direction input}
    B    {direction input}
    CIN  {direction input}
    SUM  {direction output function "(A^B^CIN)"}
    COUT {direction output function "(A*B)+(CIN*(A^B))"}
}
