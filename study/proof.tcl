# Adder and compressor identities

source [file join [file dirname [file dirname [file normalize [info script]]]] views verilog.tcl]

namespace eval proof {
    # name pattern, inputs, outputs and the weight of each output in the count
    variable kinds {
        compressor {pattern ocs_cmp42* inputs {A B C D CIN} weights {SUM 1 CRY 2 COUT 2} free {COUT CIN}}
        adder      {pattern ocs_fa_*   inputs {A B CIN}     weights {SUM 1 COUT 2}       free {}}
    }
}

# Kind of a cell by its name, or "" for a cell that adds nothing
proc proof::kind {cell} {
    variable kinds
    dict for {kind spec} $kinds {
        if {[string match [dict get $spec pattern] $cell]} {
            return $kind
        }
    }
    return ""
}

# Check one cell's functions on every input vector; returns the lines of its report
# An error names the cell and the first vector that breaks an identity.
proc proof::check {cell path} {
    variable kinds
    set kind [kind $cell]
    if {$kind eq ""} {
        error "$cell is neither an adder nor a compressor"
    }
    set spec [dict get $kinds $kind]
    set inputs [dict get $spec inputs]
    set weights [dict get $spec weights]

    if {[catch {liberty::read_pins $path $cell} pins]} {
        error "$cell: $pins"
    }

    # refuse pins other than the kind's
    set haveInputs {}
    set haveOutputs {}
    dict for {pin attributes} $pins {
        if {[dict get $attributes direction] eq "input"} {
            lappend haveInputs $pin
        } else {
            lappend haveOutputs $pin
        }
    }
    foreach pin $inputs {
        if {$pin ni $haveInputs} {
            error "$cell: $kind input $pin is missing"
        }
    }
    foreach pin $haveInputs {
        if {$pin ni $inputs} {
            error "$cell: input $pin is not one of the $kind inputs ([series $inputs])"
        }
    }
    foreach pin [dict keys $weights] {
        if {$pin ni $haveOutputs} {
            error "$cell: output $pin has no function"
        }
    }
    foreach pin $haveOutputs {
        if {![dict exists $weights $pin]} {
            error "$cell: output $pin is not one of the $kind outputs ([series [dict keys $weights]])"
        }
    }

    # enumerate every vector
    set count [llength $inputs]
    set values [dict create]
    for {set vector 0} {$vector < (1 << $count)} {incr vector} {
        set levels {}
        set ones 0
        foreach pin $inputs position [lsearch -all $inputs *] {
            set bit [expr {($vector >> ($count - 1 - $position)) & 1}]
            dict set levels $pin $bit
            incr ones $bit
        }
        set total 0
        set outputs {}
        dict for {pin weight} $weights {
            set value [liberty::evaluate [dict get $pins $pin tree] $levels]
            dict set outputs $pin $value
            incr total [expr {$weight * $value}]
        }
        if {$total != $ones} {
            error "$cell: vector [vector_text $levels] gives [vector_text $outputs], which adds to $total, not $ones"
        }
        dict set values $vector $outputs
    }

    # an output that must not depend on an input
    set lines [list "$cell: [expr {1 << $count}] vectors, [join [weighted $weights] { + }] equals the count of ones"]
    foreach {output input} [dict get $spec free] {
        set bit [expr {1 << ($count - 1 - [lsearch $inputs $input])}]
        for {set vector 0} {$vector < (1 << $count)} {incr vector} {
            if {$vector & $bit} {
                continue
            }
            set low [dict get $values $vector $output]
            set high [dict get $values [expr {$vector | $bit}] $output]
            if {$low != $high} {
                set levels {}
                foreach pin $inputs position [lsearch -all $inputs *] {
                    if {$pin ne $input} {
                        dict set levels $pin [expr {($vector >> ($count - 1 - $position)) & 1}]
                    }
                }
                error "$cell: $output depends on $input at [vector_text $levels] ($low with $input = 0, $high with $input = 1)"
            }
        }
        lappend lines "$cell: $output does not depend on $input"
    }
    return $lines
}

proc proof::weighted {weights} {
    set terms {}
    dict for {pin weight} $weights {
        lappend terms [expr {$weight == 1 ? $pin : "$weight $pin"}]
    }
    return $terms
}

proc proof::series {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc proof::vector_text {levels} {
    set parts {}
    dict for {pin value} $levels {
        lappend parts $pin=$value
    }
    return [join $parts " "]
}

# Prove every adder and compressor under a cells folder
proc proof::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh study/proof.tcl CELLS_FOLDER REPORT"
        exit 2
    }
    lassign $arguments folder report
    set lines {}
    set failures {}
    set proved 0
    foreach directory [lsort [glob -nocomplain -type d -directory $folder *]] {
        set cell [file tail $directory]
        set path [file join $directory $cell.tcl]
        if {[kind $cell] eq ""} {
            puts "proof: $cell: not an adder or compressor, nothing to prove"
            continue
        }
        if {![file isfile $path]} {
            set result "$cell: $cell.tcl not found"
            puts stderr "proof: $result"
            lappend failures $result
            continue
        }
        if {[catch {check $cell $path} result]} {
            puts stderr "proof: $result"
            lappend failures $result
            continue
        }
        foreach line $result {
            puts "proof: $line"
        }
        lappend lines {*}$result
        incr proved
    }
    if {[llength $failures]} {
        puts stderr "proof: FAIL, [llength $failures] of [expr {$proved + [llength $failures]}] cells"
        file delete $report
        exit 1
    }
    if {$proved == 0} {
        puts stderr "proof: no adder or compressor found under $folder"
        file delete $report
        exit 1
    }

    # write beside the report, then rename, so a failure leaves no file
    file mkdir [file dirname $report]
    set partial $report.[pid]
    set channel [open $partial w]
    puts $channel "# Generated by study/proof.tcl; do not edit"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
    file rename -force $partial $report
    puts "proof: PASS, $proved cells"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    proof::main $argv
}
