# Even 4-2 compressor without CRY
set pins {
    A    {direction input}
    B    {direction input}
    C    {direction input}
    D    {direction input}
    CIN  {direction input}
    SUM  {direction output function "A^B^C^D^CIN"}
    COUT {direction output function "(A*B)+(A*C)+(A*D)+(B*C)+(B*D)+(C*D)"}
}
