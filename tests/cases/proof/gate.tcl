# XOR gate
set pins {
    A {direction input}
    B {direction input}
    X {direction output function "A^B"}
}
