# Even 4-2 compressor that also brings out its parity node
set pins {
    A    {direction input}
    B    {direction input}
    C    {direction input}
    D    {direction input}
    CIN  {direction input}
    SUM  {direction output function "A^B^C^D^CIN"}
    CRY  {direction output function "((A^B^C^D)*CIN)+(!(A^B^C^D)*A*B*C*D)"}
    COUT {direction output function "(A*B)+(A*C)+(A*D)+(B*C)+(B*D)+(C*D)"}
    P    {direction output function "A^B^C^D"}
}
