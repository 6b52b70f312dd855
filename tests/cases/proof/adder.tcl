# Full adder
set pins {
    A    {direction input}
    B    {direction input}
    CIN  {direction input}
    SUM  {direction output function "A^B^CIN"}
    COUT {direction output function "(A*B)+(CIN*(A^B))"}
}
