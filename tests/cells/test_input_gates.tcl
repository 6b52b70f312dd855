# Input pin connection check

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases cells]

namespace eval gates {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable terminals {drain gate source bulk}
}

# name a file relative to the repository where possible
proc gates::shown {path} {
    set root $::root/
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    return $path
}

proc gates::fail {cell step message} {
    error "input_gates: $cell: $step: $message"
}

# read the input pins from NAME.tcl in a safe interpreter
proc gates::read_inputs {cell path} {
    if {![file isfile $path]} {
        fail $cell pins "[shown $path] not found"
    }
    set channel [open $path]
    set script [read $channel]
    close $channel

    set interp [interp create -safe]
    set failed [catch {$interp eval $script} message]
    if {!$failed && [catch {$interp eval {set pins}} pins]} {
        set failed 1
        set message "pins is not set"
    }
    interp delete $interp
    if {$failed} {
        fail $cell pins "[shown $path]: $message"
    }
    if {[catch {dict size $pins}]} {
        fail $cell pins "[shown $path]: pins is not a list of names and attributes"
    }

    set inputs {}
    dict for {pin attributes} $pins {
        if {[catch {dict size $attributes}] || ![dict exists $attributes direction]} {
            fail $cell pins "[shown $path]: pin $pin has no direction"
        }
        switch -- [dict get $attributes direction] {
            input {lappend inputs $pin}
            output {}
            default {
                fail $cell pins "[shown $path]: pin $pin has direction [dict get $attributes direction]"
            }
        }
    }
    if {![llength $inputs]} {
        fail $cell pins "[shown $path]: no input pins"
    }
    return $inputs
}

# read the transistors of subcircuit NAME from NAME.spice, with the subcircuits that it calls
# from the same file expanded, their inner nets named INSTANCE_NET as the synthesiser names them
proc gates::read_devices {cell path} {
    variable models
    if {![file isfile $path]} {
        fail $cell devices "[shown $path] not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # join continuation lines and number each card by its first line
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string match +* $line] && [llength $cards]} {
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
        } else {
            lappend cards [list $number $line]
        }
    }

    # gather the cards of every subcircuit
    set subcircuits [dict create]
    set current ""
    foreach card $cards {
        lassign $card number line
        if {$line eq "" || [string match {[*]*} $line]} {
            continue
        }
        if {[catch {llength $line}]} {
            fail $cell devices "[shown $path] line $number cannot be split into fields"
        }
        set keyword [string tolower [lindex $line 0]]
        if {$keyword eq ".subckt"} {
            set current [string tolower [lindex $line 1]]
            dict set subcircuits $current [dict create ports [lrange $line 2 end] cards {}]
            continue
        }
        if {$keyword eq ".ends"} {
            set current ""
            continue
        }
        if {$current eq "" || [string match .* $keyword]} {
            continue
        }
        dict with subcircuits $current {
            lappend cards $card
        }
    }
    if {![dict exists $subcircuits [string tolower $cell]]} {
        fail $cell devices "[shown $path] has no .subckt $cell line"
    }

    set devices [expand $cell $path $subcircuits [string tolower $cell] {} "" 0]
    if {![llength $devices]} {
        fail $cell devices "[shown $path]: .subckt $cell holds no [join $models { or }] device"
    }
    return $devices
}

# transistors of one subcircuit, its ports mapped to the caller's nets
proc gates::expand {cell path subcircuits name mapping prefix depth} {
    variable models
    if {$depth > 8} {
        fail $cell devices "[shown $path]: subcircuit $name calls itself or nests deeper than 8"
    }
    set devices {}
    foreach card [dict get $subcircuits $name cards] {
        lassign $card number line
        set element [lindex $line 0]
        set keyword [string tolower $element]
        set fields {}
        foreach field [lrange $line 1 end] {
            if {[string first = $field] < 0} {
                lappend fields $field
            }
        }
        if {![string match {[mx]*} $keyword]} {
            fail $cell devices "[shown $path] line $number: element $element is not a transistor"
        }
        set model [lindex $fields end]
        set nodes [lmap node [lrange $fields 0 end-1] {
            expr {[dict exists $mapping $node] ? [dict get $mapping $node] :
                  $node in {VDD VSS} ? $node : "$prefix$node"}
        }]
        if {[string match x* $keyword] && [dict exists $subcircuits [string tolower $model]]} {
            set ports [dict get $subcircuits [string tolower $model] ports]
            if {[llength $ports] != [llength $nodes]} {
                fail $cell devices "[shown $path] line $number: instance $element gives [llength $nodes] nodes to $model of [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            lappend devices {*}[expand $cell $path $subcircuits [string tolower $model] $inner "$prefix${element}_" [expr {$depth + 1}]]
            continue
        }
        if {$model ni $models} {
            fail $cell devices "[shown $path] line $number: device $element has model \"$model\", not [join $models { or }]"
        }
        if {[llength $nodes] != 4} {
            fail $cell devices "[shown $path] line $number: device $element has [llength $nodes] nodes, not 4 (d g s b)"
        }
        lappend devices [list $prefix$element {*}$nodes]
    }
    return $devices
}

# check one cell folder, and fail naming every input that is not only a gate
proc gates::check {folder} {
    variable terminals
    set cell [file tail $folder]
    set inputs [read_inputs $cell [file join $folder $cell.tcl]]
    set devices [read_devices $cell [file join $folder $cell.spice]]

    set problems {}
    foreach pin $inputs {
        set connections 0
        foreach device $devices {
            set name [lindex $device 0]
            foreach terminal $terminals node [lrange $device 1 4] {
                if {![string equal -nocase $node $pin]} {
                    continue
                }
                incr connections
                if {$terminal ne "gate"} {
                    lappend problems "input $pin reaches the $terminal of $name"
                }
            }
        }
        if {$connections == 0} {
            lappend problems "input $pin reaches no device"
        }
    }
    if {[llength $problems]} {
        fail $cell connections [join $problems "; "]
    }
    return ok
}

set work [file normalize [exec mktemp -d]]

# write one scratch cell folder, leaving out a file given as ""
proc write_case {cell pins netlist} {
    set folder [file join $::work $cell]
    file delete -force $folder
    file mkdir $folder
    foreach {extension text} [list tcl $pins spice $netlist] {
        if {$text ne ""} {
            set channel [open [file join $folder $cell.$extension] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $folder
}

set inverter_pins {
    set pins {
        A {direction input}
        Y {direction output function "!A"}
    }
}
set inverter_netlist {** inverter
.subckt ocs_case_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
}

puts "test_input_gates: cells of the library"

set folders {}
foreach folder [lsort [glob -nocomplain -types d [file join $root cells *]]] {
    lappend folders $folder
}

test library-found "cells/ holds cell folders" -body {
    llength $folders
} -match regexp -result {^[1-9][0-9]*$}

foreach folder $folders {
    set cell [file tail $folder]
    test library-$cell "inputs of $cell reach gates only" -body {
        if {[catch {gates::check $folder} result]} {
            return $result
        }
        puts "test_input_gates: $cell: [llength [gates::read_inputs $cell [file join $folder $cell.tcl]]] inputs,\
            [llength [gates::read_devices $cell [file join $folder $cell.spice]]] devices"
        set result
    } -result ok
}

puts "test_input_gates: cases of tests/cases/cells"

test case-tgate "data pins on transmission gates" -body {
    gates::check [file join $cases ocs_case_tgate]
} -returnCodes error -result {input_gates: ocs_case_tgate: connections: input A0 reaches the drain of MN4; input A0 reaches the source of MP4; input A1 reaches the source of MN5; input A1 reaches the drain of MP5}

puts "test_input_gates: cases written by the test"

test case-inverter "inverter passes" -body {
    gates::check [write_case ocs_case_1 $inverter_pins $inverter_netlist]
} -result ok

test case-subcircuit-call "transistors called as subcircuits" -body {
    gates::check [write_case ocs_case_1 $inverter_pins [string map {MN0 XMN0 MP0 XMP0} $inverter_netlist]]
} -result ok

test case-continuation "gate on a continuation line" -body {
    gates::check [write_case ocs_case_1 $inverter_pins {** inverter
.subckt ocs_case_1 Y A VDD VSS
MN0 Y
+ A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A
+ VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u
.ends
}]
} -result ok

test case-source "input wired to a source" -body {
    gates::check [write_case ocs_case_1 $inverter_pins [string map {"MN0 Y A VSS" "MN0 Y VDD A"} $inverter_netlist]]
} -returnCodes error -result {input_gates: ocs_case_1: connections: input A reaches the source of MN0}

test case-drain "input wired to a drain, in lower case" -body {
    gates::check [write_case ocs_case_1 $inverter_pins [string map {"MP0 Y A VDD" "MP0 a A VDD"} $inverter_netlist]]
} -returnCodes error -result {input_gates: ocs_case_1: connections: input A reaches the drain of MP0}

test case-bulk "input wired to a bulk" -body {
    gates::check [write_case ocs_case_1 $inverter_pins [string map {"VSS VSS sg13" "VSS A sg13"} $inverter_netlist]]
} -returnCodes error -result {input_gates: ocs_case_1: connections: input A reaches the bulk of MN0}

test case-unused "input that reaches no device" -body {
    gates::check [write_case ocs_case_1 {
        set pins {
            A {direction input}
            B {direction input}
            Y {direction output function "!A"}
        }
    } $inverter_netlist]
} -returnCodes error -result {input_gates: ocs_case_1: connections: input B reaches no device}

test case-missing-spice "missing netlist" -body {
    gates::check [write_case ocs_case_1 $inverter_pins ""]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: devices: */ocs_case_1/ocs_case_1.spice not found}

test case-missing-tcl "missing pin source" -body {
    gates::check [write_case ocs_case_1 "" $inverter_netlist]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: pins: */ocs_case_1/ocs_case_1.tcl not found}

test case-no-device "netlist with no device" -body {
    gates::check [write_case ocs_case_1 $inverter_pins {** empty
.subckt ocs_case_1 Y A VDD VSS
* MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
}]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: devices: */ocs_case_1/ocs_case_1.spice: .subckt ocs_case_1 holds no sg13_lv_nmos or sg13_lv_pmos device}

test case-empty "empty netlist" -body {
    gates::check [write_case ocs_case_1 $inverter_pins "\n"]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: devices: */ocs_case_1/ocs_case_1.spice has no .subckt ocs_case_1 line}

test case-other-subcircuit "devices only in another subcircuit" -body {
    gates::check [write_case ocs_case_1 $inverter_pins [string map {".subckt ocs_case_1" ".subckt ocs_case_2"} $inverter_netlist]]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: devices: */ocs_case_1/ocs_case_1.spice has no .subckt ocs_case_1 line}

test case-model "device of another model" -body {
    gates::check [write_case ocs_case_1 $inverter_pins [string map {sg13_lv_nmos sg13_hv_nmos} $inverter_netlist]]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: devices: */ocs_case_1/ocs_case_1.spice line 3: device MN0 has model "sg13_hv_nmos", not sg13_lv_nmos or sg13_lv_pmos}

test case-element "resistor in the cell" -body {
    gates::check [write_case ocs_case_1 $inverter_pins [string map {".ends" "R0 A Y 1k\n.ends"} $inverter_netlist]]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: devices: */ocs_case_1/ocs_case_1.spice line 5: element R0 is not a transistor}

test case-nodes "transistor with three nodes" -body {
    gates::check [write_case ocs_case_1 $inverter_pins [string map {"Y A VSS VSS" "Y A VSS"} $inverter_netlist]]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: devices: */ocs_case_1/ocs_case_1.spice line 3: device MN0 has 3 nodes, not 4 (d g s b)}

test case-script "pin source with a Tcl error" -body {
    gates::check [write_case ocs_case_1 {set pins} $inverter_netlist]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: pins: */ocs_case_1/ocs_case_1.tcl: can't read "pins": no such variable}

test case-unsafe "pin source that runs a command" -body {
    gates::check [write_case ocs_case_1 "exec true\n$inverter_pins" $inverter_netlist]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: pins: */ocs_case_1/ocs_case_1.tcl: invalid command name "exec"}

test case-no-pins "pin source that sets no pins" -body {
    gates::check [write_case ocs_case_1 {set circuit inverter} $inverter_netlist]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: pins: */ocs_case_1/ocs_case_1.tcl: pins is not set}

test case-garbled-pins "pins that are not a dictionary" -body {
    gates::check [write_case ocs_case_1 {set pins {A {direction input} Y}} $inverter_netlist]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: pins: */ocs_case_1/ocs_case_1.tcl: pins is not a list of names and attributes}

test case-direction "pin without direction" -body {
    gates::check [write_case ocs_case_1 {set pins {A {} Y {direction output}}} $inverter_netlist]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: pins: */ocs_case_1/ocs_case_1.tcl: pin A has no direction}

test case-no-inputs "pin source without inputs" -body {
    gates::check [write_case ocs_case_1 {set pins {Y {direction output function "1"}}} $inverter_netlist]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: pins: */ocs_case_1/ocs_case_1.tcl: no input pins}

puts "test_input_gates: hierarchical cases written by the test"

set buffer_pins {
    set pins {
        A {direction input}
        Y {direction output function "A"}
    }
}
set inverter_sub {.subckt inv I O VDD VSS
MN0 O I VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 O I VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
}

test case-hierarchy "two inverter instances from the same file" -body {
    gates::check [write_case ocs_case_1 $buffer_pins ".subckt ocs_case_1 A Y VDD VSS\nx1 A n VDD VSS inv\nx2 n Y VDD VSS inv\n.ends\n$inverter_sub"]
} -result ok

test case-hierarchy-drain "an input on an instance's output reaches a drain inside it" -body {
    gates::check [write_case ocs_case_1 $buffer_pins ".subckt ocs_case_1 A Y VDD VSS\nx1 n A VDD VSS inv\nx2 n Y VDD VSS inv\n.ends\n$inverter_sub"]
} -returnCodes error -result {input_gates: ocs_case_1: connections: input A reaches the drain of x1_MN0; input A reaches the drain of x1_MP0}

test case-hierarchy-ports "an instance with a node too few" -body {
    gates::check [write_case ocs_case_1 $buffer_pins ".subckt ocs_case_1 A Y VDD VSS\nx1 A Y VDD inv\n.ends\n$inverter_sub"]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: devices: */ocs_case_1/ocs_case_1.spice line 2: instance x1 gives 3 nodes to inv of 4 ports}

test case-hierarchy-loop "a subcircuit that calls itself" -body {
    gates::check [write_case ocs_case_1 $buffer_pins ".subckt ocs_case_1 A Y VDD VSS\nx1 A Y VDD VSS loop\n.ends\n.subckt loop I O VDD VSS\nx1 I O VDD VSS loop\n.ends\n"]
} -returnCodes error -match glob -result {input_gates: ocs_case_1: devices: */ocs_case_1/ocs_case_1.spice: subcircuit loop calls itself or nests deeper than 8}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
