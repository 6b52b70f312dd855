# Shared set-up of the ocstrip Tcl tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach file {tech/rules.tcl tech/template.tcl ocstrip/netlist.tcl ocstrip/fold.tcl ocstrip/order.tcl
    ocstrip/place.tcl ocstrip/route.tcl ocstrip/draw.tcl ocstrip/ocstrip.tcl} {
    source [file join $root $file]
}
place::derive

set work [exec mktemp -d]
configure -tmpdir $work -verbose {start pass body error} {*}$argv

# Read one cell from netlist text
proc read_text {text cell} {
    return [netlist::read [makeFile $text $cell.spice] $cell]
}

set nand2 {* nand2
.subckt nand2 A B Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
}

# Clean up and give the status
proc finish_tests {} {
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    file delete -force $::work
    exit [expr {$failed > 0}]
}
