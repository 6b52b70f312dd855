# Even 4-2 compressor with CIN in the place of A, so that COUT reads CIN
set pins {
    A    {direction input}
    B    {direction input}
    C    {direction input}
    D    {direction input}
    CIN  {direction input}
    SUM  {direction output function "CIN^B^C^D^A"}
    CRY  {direction output function "((CIN^B^C^D)*A)+(!(CIN^B^C^D)*CIN*B*C*D)"}
    COUT {direction output function "(CIN*B)+(CIN*C)+(CIN*D)+(B*C)+(B*D)+(C*D)"}
}
