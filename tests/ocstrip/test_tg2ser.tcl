# Two transmission gates in series

source [file join [file dirname [file normalize [info script]]] common.tcl]

test tg2ser.routes {ocs_case_tg2ser is placed and routed} -body {
    set cell ocs_case_tg2ser
    set netlist [netlist::read [file join $root tests/cases/cells/$cell/$cell.spice] $cell]
    set ports [dict get $netlist ports]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    set ordered [order::run $fingers $ports]
    lassign [ocs::place_and_route [dict get $ordered candidates] [dict get $ordered uses] $ports] \
        chosen layout result splits
    puts "tg2ser: [dict get $layout width] sites, [dict get $chosen breaks] breaks, $splits splits"
    dict get $result ok
} -result 1

finish_tests
