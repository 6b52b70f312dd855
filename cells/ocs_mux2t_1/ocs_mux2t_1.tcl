# ocs_mux2t_1 pins and functions

set circuit "transmission gates: inverters on A0, A1 and S, a gate pair to M, inverter to X"
set pins {
    A0 {direction input}
    A1 {direction input}
    S  {direction input}
    X  {direction output function "(S*A1)+(!S*A0)"}
}
