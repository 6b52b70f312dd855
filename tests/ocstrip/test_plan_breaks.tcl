# Plan's break count on fingers of unequal width

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach file {tech/rules.tcl tech/template.tcl ocstrip/order.tcl ocstrip/place.tcl} {
    source [file join $root $file]
}
place::derive
configure -verbose {start pass body error} {*}$argv

proc finger {id type gate d s {w 0.74}} {
    return [dict create id $id device $id type $type d $d g $gate s $s w $w]
}

proc column {gate p n} {
    return [dict create gate $gate p $p n $n]
}

test breaks.unequal_widths_share_by_plan {the plan counts a shared net between adjacent fingers of different widths as shared, so 0 breaks} -body {
    # Facing terminals are both n1 in adjacent columns; the definition says nothing about width
    set columns [list \
        [column A "" [finger na n A Y n1 0.74]] \
        [column B "" [finger nb n B n1 VSS 1.00]]]
    lindex [order::orient $columns] 0
} -result 0

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
