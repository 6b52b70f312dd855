# Odd COUT beside even CRY, which breaks the sum identity at two ones
set pins {
    A    {direction input}
    B    {direction input}
    C    {direction input}
    D    {direction input}
    CIN  {direction input}
    SUM  {direction output function "A^B^C^D^CIN"}
    CRY  {direction output function "((A^B^C^D)*CIN)+(!(A^B^C^D)*A*B*C*D)"}
    COUT {direction output function "(A*B*C)+(A*B*D)+(A*C*D)+(B*C*D)"}
}
