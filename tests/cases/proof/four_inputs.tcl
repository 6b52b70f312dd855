# Compressor with no CIN pin
set pins {
    A    {direction input}
    B    {direction input}
    C    {direction input}
    D    {direction input}
    SUM  {direction output function "A^B^C^D"}
    CRY  {direction output function "A*B*C*D"}
    COUT {direction output function "(A*B)+(A*C)+(A*D)+(B*C)+(B*D)+(C*D)"}
}
