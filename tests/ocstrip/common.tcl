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

# Eleven columns, every boundary a break, with gates A to E on both sides of a middle column whose
# output Y joins N to P at its left contact (site 15). Free tracks: 9 less 5 at the join, less 2
# at a site of two contacts, less 1 at a gate. All five inputs cross boundaries 14|15 and 15|16,
# where the join leaves 4 tracks, so the overflow is 1 + 1 = 2. With the output column first, the
# join sits at site 0 and nothing crosses it.
proc own_column {gate index} {
    set p [dict create id p$index device p$index type p d pl$index g $gate s pr$index w 1.12 \
        left pl$index right pr$index]
    set n [dict create id n$index device n$index type n d nl$index g $gate s nr$index w 0.74 \
        left nl$index right nr$index]
    return [dict create gate $gate p $p n $n]
}

proc join_column {} {
    set p [dict create id pj device pj type p d Y g J s pr w 1.12 left Y right pjr]
    set n [dict create id nj device nj type n d Y g J s nr w 0.74 left Y right njr]
    return [dict create gate J p $p n $n]
}

proc crossing_order {joinFirst} {
    set columns {}
    set index 0
    foreach gate {A B C D E} {
        lappend columns [own_column $gate [incr index]]
    }
    set tail {}
    foreach gate {A B C D E} {
        lappend tail [own_column $gate [incr index]]
    }
    if {$joinFirst} {
        return [concat [list [join_column]] $columns $tail]
    }
    return [concat $columns [list [join_column]] $tail]
}

proc crossing_uses {columns} {
    set uses [dict create]
    foreach column $columns {
        foreach type {p n} {
            foreach terminal {d g s} {
                dict incr uses [dict get $column $type $terminal]
            }
        }
    }
    return $uses
}

# Clean up and give the status
proc finish_tests {} {
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    file delete -force $::work
    exit [expr {$failed > 0}]
}
