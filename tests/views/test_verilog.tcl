# Verilog view writer tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set writer [file join $root views verilog.tcl]
source $writer

set work [exec mktemp -d]

# run the writer in a scratch repository holding one cell source
proc run_writer {cell source} {
    global writer work
    set scratch [file join $work scratch.$cell]
    file delete -force $scratch
    file mkdir [file join $scratch views] [file join $scratch cells $cell]
    file copy $writer [file join $scratch views]
    if {$source ne ""} {
        set channel [open [file join $scratch cells $cell $cell.tcl] w]
        puts -nonewline $channel $source
        close $channel
    }
    set outfile [file join $scratch out $cell.v]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $scratch views verilog.tcl] $cell $outfile 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output] [file exists $outfile]]
}

# evaluate a Liberty function on every input vector
proc truth_table {function inputs} {
    set tree [liberty::parse $function]
    set table {}
    set count [llength $inputs]
    for {set vector 0} {$vector < (1 << $count)} {incr vector} {
        set values {}
        foreach pin $inputs position [lsearch -all $inputs *] {
            dict set values $pin [expr {($vector >> ($count - 1 - $position)) & 1}]
        }
        lappend table [liberty::evaluate $tree $values]
    }
    return $table
}

puts "test_verilog: translation"

set number 0
foreach {function expected} {
    "(A^B)"             "A ^ B"
    "!(A^B)"            "~(A ^ B)"
    "(S*A1)+(!S*A0)"    "(S & A1) | (~S & A0)"
    "A B"               "A & B"
    "A' + B C'"         "~A | (B & ~C)"
    "A*B^C"             "A & (B ^ C)"
    "A&B|C&D"           "(A & B) | (C & D)"
    "!(A+B)*C"          "~(A | B) & C"
    "A^B^C"             "A ^ B ^ C"
    "(A+0)*1"           "(A | 1'b0) & 1'b1"
} {
    test translate-[incr number] "Verilog of $function" -body {
        liberty::verilog [liberty::parse $function]
    } -result $expected
}

# XOR binds tighter than AND in Liberty, and AND tighter than OR
set number 0
foreach {function inputs expression} {
    "A*B^C"     {A B C}     {$A & ($B ^ $C)}
    "A B+C"     {A B C}     {($A & $B) | $C}
    "A+B^C'"    {A B C}     {$A | ($B ^ !$C)}
    "!A B"      {A B}       {!$A & $B}
    "(A+B)C"    {A B C}     {($A | $B) & $C}
} {
    test precedence-[incr number] "truth table of $function" -body {
        set table {}
        set count [llength $inputs]
        for {set vector 0} {$vector < (1 << $count)} {incr vector} {
            foreach pin $inputs position [lsearch -all $inputs *] {
                set $pin [expr {($vector >> ($count - 1 - $position)) & 1}]
            }
            lappend table [expr $expression]
        }
        expr {[truth_table $function $inputs] eq $table}
    } -result 1
}

set number 0
foreach function {"(A^B" "A+" "A**B" "A%B" "A 2" "" "()"} {
    test unparsable-[incr number] "parse error on \"$function\"" -body {
        catch {liberty::parse $function}
    } -result 1
}

puts "test_verilog: failure cases"

test fail-missing "missing cell source" -body {
    run_writer ocs_case_1 ""
} -match regexp -result {^1 {verilog: ocs_case_1: cells/ocs_case_1/ocs_case_1\.tcl not found} 0$}

test fail-direction "pin without direction" -body {
    run_writer ocs_case_1 {
        set pins {
            A {}
            X {direction output function "A"}
        }
    }
} -result {1 {verilog: ocs_case_1: pin A has no direction} 0}

test fail-function "output without function" -body {
    run_writer ocs_case_1 {
        set pins {
            A {direction input}
            X {direction output}
        }
    }
} -result {1 {verilog: ocs_case_1: output X has no function} 0}

test fail-unknown "function naming an unknown pin" -body {
    run_writer ocs_case_1 {
        set pins {
            A {direction input}
            B {direction input}
            X {direction output function "(A^C)"}
        }
    }
} -result {1 {verilog: ocs_case_1: output X: function "(A^C)" names C, which is not an input pin} 0}

test fail-parse "unparsable function" -body {
    run_writer ocs_case_1 {
        set pins {
            A {direction input}
            B {direction input}
            X {direction output function "(A^B"}
        }
    }
} -result {1 {verilog: ocs_case_1: output X: cannot parse function "(A^B": missing ")"} 0}

test fail-script "cell source with a Tcl error" -body {
    run_writer ocs_case_1 {set pins}
} -match regexp -result {^1 {verilog: ocs_case_1: cells/ocs_case_1/ocs_case_1\.tcl: .*} 0$}

test writes-case "valid cell source writes the view" -body {
    run_writer ocs_case_1 {
        set pins {
            A {direction input}
            X {direction output function "!A"}
        }
    }
} -match glob -result {0 {verilog: ocs_case_1: wrote *} 1}

puts "test_verilog: simulation of every cell"

set sources {}
foreach source [lsort [glob -nocomplain [file join $root cells * *.tcl]]] {
    set cell [file rootname [file tail $source]]
    if {[file tail [file dirname $source]] eq $cell} {
        lappend sources $source
    }
}

test cells-found "cells/NAME/NAME.tcl holds at least one cell" -body {
    llength $sources
} -match regexp -result {^[1-9][0-9]*$}

foreach source $sources {
    set cell [file rootname [file tail $source]]
    set pins [liberty::read_pins $source cells/$cell/$cell.tcl]
    set inputs {}
    set outputs {}
    dict for {pin attributes} $pins {
        if {[dict get $attributes direction] eq "input"} {
            lappend inputs $pin
        } else {
            lappend outputs $pin
        }
    }

    test simulate-$cell "Icarus Verilog truth table of $cell" -body {
        set folder [file join $work simulate $cell]
        file mkdir $folder
        exec [info nameofexecutable] $writer $cell [file join $folder $cell.v]

        # write a testbench that steps through every input vector
        set count [llength $inputs]
        set connections {}
        foreach pin $inputs position [lsearch -all $inputs *] {
            lappend connections ".$pin\(vector\[[expr {$count - 1 - $position}]\])"
        }
        foreach pin $outputs {
            lappend connections ".$pin\($pin\)"
        }
        set formats [lrepeat [llength $outputs] %b]
        set bench [join [list \
            "module bench;" \
            "    reg \[[expr {$count - 1}]:0\] vector;" \
            "    wire [join $outputs {, }];" \
            "    integer index;" \
            "    $cell dut ([join $connections {, }]);" \
            "    initial begin" \
            "        for (index = 0; index < [expr {1 << $count}]; index = index + 1) begin" \
            "            vector = index;" \
            "            #1 \$display(\"%0d [join $formats { }]\", index, [join $outputs {, }]);" \
            "        end" \
            "        \$finish;" \
            "    end" \
            "endmodule"] \n]
        set channel [open [file join $folder bench.v] w]
        puts $channel $bench
        close $channel

        exec iverilog -o [file join $folder bench.vvp] [file join $folder bench.v] [file join $folder $cell.v]
        set lines [split [string trim [exec vvp -n [file join $folder bench.vvp]]] \n]
        set lines [lsearch -all -inline -regexp $lines {^[0-9]+ }]

        # compare every vector with the functions evaluated in Tcl
        set expected {}
        foreach pin $outputs {
            dict set expected $pin [truth_table [dict get $pins $pin function] $inputs]
        }
        set mismatches {}
        for {set vector 0} {$vector < (1 << $count)} {incr vector} {
            set line [lindex $lines $vector]
            foreach pin $outputs value [lrange $line 1 end] {
                set want [lindex [dict get $expected $pin] $vector]
                if {[lindex $line 0] != $vector || $value ne $want} {
                    lappend mismatches "vector $vector $pin: simulated $value, expected $want"
                }
            }
        }
        if {[llength $lines] != (1 << $count)} {
            lappend mismatches "[llength $lines] lines for [expr {1 << $count}] vectors"
        }
        puts "test_verilog: $cell: [expr {1 << $count}] vectors simulated"
        join $mismatches \n
    } -result {}
}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
