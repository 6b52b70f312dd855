# Adder and compressor proof tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set prover [file join $root study proof.tcl]
set cases [file join $root tests cases proof]
source $prover

set work [exec mktemp -d]

# run the prover on a scratch cells folder holding cells made from the cases
# Each item is a cell name and a case, or a cell name and "" for a cell folder with no source.
proc run_prover {label cells} {
    global prover cases work
    set folder [file join $work $label cells]
    file delete -force [file join $work $label]
    file mkdir $folder
    foreach {cell case} $cells {
        file mkdir [file join $folder $cell]
        if {$case ne ""} {
            file copy [file join $cases $case.tcl] [file join $folder $cell $cell.tcl]
        }
    }
    set report [file join $work $label proof.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $prover $folder $report 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output [file exists $report]]
}

puts "test_proof: identities"

test even {the even compressor holds on 32 vectors and COUT is free of CIN} -body {
    lassign [run_prover even {ocs_cmp42e_1 even}] status output report
    list $status $report [string match "*32 vectors*" $output] [string match "*COUT does not depend on CIN*" $output]
} -result {0 1 1 1}

test odd {the odd compressor holds too} -body {
    lassign [run_prover odd {ocs_cmp42o_1 odd}] status output report
    list $status $report
} -result {0 1}

test adder {the full adder holds on 8 vectors} -body {
    lassign [run_prover adder {ocs_fa_1 adder}] status output report
    list $status $report [string match "*8 vectors*" $output]
} -result {0 1 1}

test gate_skipped {a cell that adds nothing is named and passed over} -body {
    lassign [run_prover gate {ocs_fa_1 adder ocs_xnx2_1 gate}] status output report
    list $status [string match "*ocs_xnx2_1: not an adder or compressor*" $output]
} -result {0 1}

puts "test_proof: failures"

test mixed {an identity broken at one vector fails and names the vector} -body {
    lassign [run_prover mixed {ocs_cmp42e_1 mixed}] status output report
    list $status $report [regexp {ocs_cmp42e_1: vector A=\d B=\d C=\d D=\d CIN=\d gives .* adds to \d, not \d} $output]
} -result {1 0 1}

test cin_swap {COUT reading CIN fails} -body {
    lassign [run_prover cin_swap {ocs_cmp42e_1 cin_swap}] status output report
    list $status $report [string match "*ocs_cmp42e_1: COUT depends on CIN*" $output]
} -result {1 0 1}

test half_carry {a carry that drops CIN fails} -body {
    lassign [run_prover half_carry {ocs_fa_1 half_carry}] status output report
    list $status $report [string match "*ocs_fa_1: vector*" $output]
} -result {1 0 1}

test missing_function {a missing CRY fails} -body {
    lassign [run_prover no_cry {ocs_cmp42e_1 no_cry}] status output report
    list $status $report [string match "*ocs_cmp42e_1: output CRY has no function*" $output]
} -result {1 0 1}

test unparsed {an unclosed bracket fails} -body {
    lassign [run_prover unparsed {ocs_cmp42e_1 unparsed}] status output report
    list $status $report [string match "*ocs_cmp42e_1:*cannot parse function*" $output]
} -result {1 0 1}

test wrong_inputs {a compressor without CIN fails} -body {
    lassign [run_prover four_inputs {ocs_cmp42e_1 four_inputs}] status output report
    list $status $report [string match "*ocs_cmp42e_1: compressor input CIN is missing*" $output]
} -result {1 0 1}

test extra_input {an adder with an input beyond A, B and CIN fails and names it} -body {
    lassign [run_prover extra_input {ocs_fa_1 extra_input}] status output report
    list $status $report [string match "*ocs_fa_1: input D is not one of the adder inputs (A, B and CIN)*" $output]
} -result {1 0 1}

test extra_output {a compressor with an output beyond SUM, CRY and COUT fails and names it} -body {
    lassign [run_prover extra_output {ocs_cmp42e_1 extra_output}] status output report
    list $status $report [string match "*ocs_cmp42e_1: output P is not one of the compressor outputs (SUM, CRY and COUT)*" $output]
} -result {1 0 1}

test missing_source {a cell folder without its source fails} -body {
    lassign [run_prover missing {ocs_fa_1 adder ocs_cmp42e_1 ""}] status output report
    list $status $report
} -result {1 0}

test one_bad_fails_all {one failing cell fails the step beside passing ones, in either order} -body {
    set first [lindex [run_prover order1 {ocs_cmp42a_1 mixed ocs_cmp42e_1 even}] 0]
    set second [lindex [run_prover order2 {ocs_cmp42a_1 even ocs_cmp42e_1 mixed}] 0]
    list $first $second
} -result {1 1}

test nothing {a folder with no adder or compressor fails} -body {
    lassign [run_prover nothing {ocs_xnx2_1 gate}] status output report
    list $status [string match "*no adder or compressor*" $output]
} -result {1 1}

test usage {a wrong argument count fails} -body {
    catch {exec [info nameofexecutable] $prover 2>@1} output options
    lindex [dict get $options -errorcode] 2
} -result 2

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
