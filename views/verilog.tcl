# Verilog view writer

namespace eval liberty {
    # Binding strength in Liberty, lowest first: OR, AND, XOR, then inversion.
    # Verilog binds AND above XOR, so the writer brackets every mixed operand.
    variable verilog_ops {or | and & xor ^}
}

# split a Liberty function into tokens
proc liberty::tokens {text} {
    set tokens {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {![regexp {\A(?:[A-Za-z_][A-Za-z0-9_]*|[0-9]+|[!'*&+|^()])} $rest token]} {
            error "unexpected character \"[string index $rest 0]\""
        }
        if {[string is digit $token] && $token ni {0 1}} {
            error "constant $token is neither 0 nor 1"
        }
        lappend tokens $token
        set rest [string trimleft [string range $rest [string length $token] end]]
    }
    return $tokens
}

# parse a Liberty function into a tree
# A tree is {pin NAME}, {const 0|1}, {not TREE} or {and|or|xor TREE TREE}.
# Two operands side by side, as in "A B", are an AND.
proc liberty::parse {text} {
    variable tokens [tokens $text]
    variable next 0
    if {[llength $tokens] == 0} {
        error "empty function"
    }
    set tree [parse_or]
    if {$next < [llength $tokens]} {
        error "unexpected \"[lindex $tokens $next]\""
    }
    return $tree
}

proc liberty::peek {} {
    variable tokens
    variable next
    return [lindex $tokens $next]
}

proc liberty::take {} {
    variable next
    set token [peek]
    incr next
    return $token
}

proc liberty::parse_or {} {
    set tree [parse_and]
    while {[peek] in {+ |}} {
        take
        set tree [list or $tree [parse_and]]
    }
    return $tree
}

proc liberty::parse_and {} {
    set tree [parse_xor]
    while 1 {
        if {[peek] in {* &}} {
            take
        } elseif {[peek] ni {! (} && ![regexp {\A[A-Za-z_0-9]} [peek]]} {
            break
        }
        set tree [list and $tree [parse_xor]]
    }
    return $tree
}

proc liberty::parse_xor {} {
    set tree [parse_not]
    while {[peek] eq "^"} {
        take
        set tree [list xor $tree [parse_not]]
    }
    return $tree
}

proc liberty::parse_not {} {
    if {[peek] eq "!"} {
        take
        set tree [list not [parse_not]]
    } else {
        set tree [parse_operand]
    }
    while {[peek] eq "'"} {
        take
        set tree [list not $tree]
    }
    return $tree
}

proc liberty::parse_operand {} {
    set token [take]
    if {$token eq "("} {
        set tree [parse_or]
        if {[take] ne ")"} {
            error "missing \")\""
        }
        return $tree
    }
    if {$token in {0 1}} {
        return [list const $token]
    }
    if {[regexp {\A[A-Za-z_]} $token]} {
        return [list pin $token]
    }
    if {$token eq ""} {
        error "function ends early"
    }
    error "unexpected \"$token\""
}

# list the pins that a tree reads
proc liberty::names {tree} {
    switch -- [lindex $tree 0] {
        pin { return [list [lindex $tree 1]] }
        const { return {} }
        not { return [names [lindex $tree 1]] }
        default { return [concat [names [lindex $tree 1]] [names [lindex $tree 2]]] }
    }
}

# write a tree as a Verilog expression
proc liberty::verilog {tree} {
    variable verilog_ops
    set kind [lindex $tree 0]
    switch -- $kind {
        pin { return [lindex $tree 1] }
        const { return "1'b[lindex $tree 1]" }
        not {
            set operand [lindex $tree 1]
            set text [verilog $operand]
            if {[lindex $operand 0] ni {pin const not}} {
                set text ($text)
            }
            return ~$text
        }
    }
    set sides {}
    foreach operand [lrange $tree 1 2] {
        set text [verilog $operand]
        if {[lindex $operand 0] ni [list pin const not $kind]} {
            set text ($text)
        }
        lappend sides $text
    }
    return [join $sides " [dict get $verilog_ops $kind] "]
}

# evaluate a tree for a dict of pin values
proc liberty::evaluate {tree values} {
    switch -- [lindex $tree 0] {
        pin { return [dict get $values [lindex $tree 1]] }
        const { return [lindex $tree 1] }
        not { return [expr {![evaluate [lindex $tree 1] $values]}] }
        and { return [expr {[evaluate [lindex $tree 1] $values] & [evaluate [lindex $tree 2] $values]}] }
        or { return [expr {[evaluate [lindex $tree 1] $values] | [evaluate [lindex $tree 2] $values]}] }
        xor { return [expr {[evaluate [lindex $tree 1] $values] ^ [evaluate [lindex $tree 2] $values]}] }
    }
}

# read and check the pins of a cell
# The file is evaluated in a safe interpreter, so it can set variables only.
proc liberty::read_pins {path name} {
    set channel [open $path]
    set script [read $channel]
    close $channel

    set interp [interp create -safe]
    set failed [catch {$interp eval $script} message]
    if {!$failed} {
        set failed [catch {$interp eval {set pins}} pins]
        set message "pins is not set"
    }
    interp delete $interp
    if {$failed} {
        error "$name: $message"
    }
    if {[catch {dict size $pins}]} {
        error "$name: pins is not a list of names and attributes"
    }

    set inputs {}
    set outputs {}
    set result {}
    foreach {pin attributes} $pins {
        if {![regexp {\A[A-Za-z_][A-Za-z0-9_]*\Z} $pin]} {
            error "pin \"$pin\" is not a plain name"
        }
        if {[dict exists $result $pin]} {
            error "pin $pin is listed twice"
        }
        if {[catch {dict size $attributes}]} {
            error "pin $pin: attributes are not a list of names and values"
        }
        if {![dict exists $attributes direction]} {
            error "pin $pin has no direction"
        }
        set direction [dict get $attributes direction]
        switch -- $direction {
            input {
                if {[llength $outputs] > 0} {
                    error "input $pin follows an output, inputs must come first"
                }
                if {[dict exists $attributes function]} {
                    error "input $pin has a function"
                }
                lappend inputs $pin
            }
            output {
                if {![dict exists $attributes function]} {
                    error "output $pin has no function"
                }
                lappend outputs $pin
            }
            default {
                error "pin $pin has direction \"$direction\", not input or output"
            }
        }
        dict set result $pin $attributes
    }
    if {[llength $outputs] == 0} {
        error "no output pins"
    }

    # parse every function and check the pins it reads
    foreach pin $outputs {
        set function [dict get $result $pin function]
        if {[catch {parse $function} tree]} {
            error "output $pin: cannot parse function \"$function\": $tree"
        }
        foreach used [lsort -unique [names $tree]] {
            if {$used ni $inputs} {
                error "output $pin: function \"$function\" names $used, which is not an input pin"
            }
        }
        dict set result $pin tree $tree
    }
    return $result
}

# write the Verilog module of a cell
proc liberty::module_text {cell pins} {
    set lines [list "// Generated by views/verilog.tcl from cells/$cell/$cell.tcl; do not edit"]
    lappend lines "module $cell ([join [dict keys $pins] {, }]);"
    dict for {pin attributes} $pins {
        lappend lines "    [dict get $attributes direction] $pin;"
    }
    lappend lines ""
    dict for {pin attributes} $pins {
        if {[dict get $attributes direction] eq "output"} {
            lappend lines "    assign $pin = [verilog [dict get $attributes tree]];"
        }
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

proc liberty::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh views/verilog.tcl NAME OUTFILE"
        exit 2
    }
    lassign $arguments cell outfile
    set root [file dirname [file dirname [file normalize [info script]]]]
    set source cells/$cell/$cell.tcl

    if {![file isfile [file join $root $source]]} {
        fail $cell "$source not found"
    }
    if {[catch {read_pins [file join $root $source] $source} pins]} {
        fail $cell $pins
    }
    set text [module_text $cell $pins]

    # write beside the target, then rename, so a failure leaves no file
    file mkdir [file dirname $outfile]
    set partial $outfile.[pid]
    if {[catch {
        set channel [open $partial w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
        file rename -force $partial $outfile
    } message]} {
        file delete $partial
        fail $cell "cannot write $outfile: $message"
    }
    puts "verilog: $cell: wrote $outfile"
}

proc liberty::fail {cell message} {
    puts stderr "verilog: $cell: $message"
    exit 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    liberty::main $argv
}
