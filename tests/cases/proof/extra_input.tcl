# Full adder with a fourth input that no function reads
set pins {
    A    {direction input}
    B    {direction input}
    CIN  {direction input}
    D    {direction input}
    SUM  {direction output function "A^B^CIN"}
    COUT {direction output function "(A*B)+(CIN*(A^B))"}
}
