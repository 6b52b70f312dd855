# ocs_case_tgate pins and functions

set circuit "transmission gates on A0 and A1, inverter to X"
set pins {
    A0 {direction input}
    A1 {direction input}
    S  {direction input}
    X  {direction output function "!((S*A1)+(!S*A0))"}
}
