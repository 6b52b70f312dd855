# Two transmission gates in series

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Allow at most the figure of case:ocs_case_tg2ser in signoff/pending
set pending {placements 4 orders 2 splits 1 shared 1}

# Compare a routing failure with a pending figure
# Give worse and the reason, or listed and the counts of shared nodes, splits and passes. The
# placements, orders and splits must match the figure too, because the pending row names them.
proc pending_verdict {message pending} {
    set pattern {^routing failed in ([0-9]+) placements? unsplit of ([0-9]+) orders?, and last for order [0-9]+, (?:near|far) fingers, with ([0-9]+) splits? after ([0-9]+) pass(?:es)? \(([0-9]+) nodes? shared\)$}
    if {![string match "routing failed in *" $message]} {
        return [list worse "another message than the pending routing failure: $message"]
    }
    if {[string match "* found no path)" $message]} {
        return [list worse "a net with no path, not shared nodes: $message"]
    }
    if {![regexp $pattern $message -> placements orders splits passes shared]} {
        return [list worse "cannot read the count of shared nodes from: $message"]
    }
    foreach key {placements orders splits} {
        if {[set $key] != [dict get $pending $key]} {
            return [list worse "$key [set $key], not the [dict get $pending $key] of the figure: $message"]
        }
    }
    if {$shared > [dict get $pending shared]} {
        return [list worse "$shared shared nodes, more than [dict get $pending shared]: $message"]
    }
    return [list listed $shared $splits $passes]
}

# Print the outcome of a routing failure, with the line that tests/misses holds only when no worse
proc report_failure {cell message} {
    set figure [dict get $::pending shared]
    set verdict [pending_verdict $message $::pending]
    puts "tg2ser: $cell: $message"
    if {[lindex $verdict 0] ne "listed"} {
        puts "tg2ser: FAIL: $cell is worse than signoff/pending: [lindex $verdict 1]"
        return worse
    }
    lassign $verdict - shared splits passes
    puts "tg2ser: $cell keeps [ocs::count $shared {shared node}] after [ocs::count $splits split]\
        and [ocs::count $passes pass], and signoff/pending gives $figure"
    if {$shared < $figure} {
        puts "tg2ser: note: $cell keeps fewer shared nodes than its figure; lower the figure in this test and in signoff/pending together"
    }
    puts "tg2ser: FAIL: $cell is not routed, no worse than its figure in signoff/pending"
    return "not routed"
}

# Read a figure of 2 shared nodes from sample failures
set sample {routing failed in 4 placements unsplit of 2 orders, and last for order 1, far fingers, with 1 split after 21 passes}
set two {placements 4 orders 2 splits 1 shared 2}

test tg2ser.pending_fewer {a failure with fewer shared nodes than the figure is listed} -body {
    lindex [pending_verdict "$sample (1 node shared)" $two] 0
} -result listed

test tg2ser.pending_equal {a failure with the figure's shared nodes is listed} -body {
    pending_verdict "$sample (2 nodes shared)" $two
} -result {listed 2 1 21}

test tg2ser.pending_more {a failure with more shared nodes than the figure is worse} -body {
    pending_verdict "$sample (3 nodes shared)" $two
} -result [list worse "3 shared nodes, more than 2: $sample (3 nodes shared)"]

test tg2ser.pending_no_path {a net with no path is worse} -body {
    lindex [pending_verdict "$sample (net M found no path)" $two] 0
} -result worse

test tg2ser.pending_orders {a failure over another count of orders is worse} -body {
    set message "routing failed in 2 placements unsplit of 1 order, and last for order 1, far fingers, with 1 split after 21 passes (1 node shared)"
    lindex [pending_verdict $message $two] 0
} -result worse

test tg2ser.pending_other {another message is worse} -body {
    lindex [pending_verdict "routing stopped at the limit of 7 grid visits" $two] 0
} -result worse

test tg2ser.pending_unread {a shared count that cannot be read is worse} -body {
    pending_verdict "$sample (some nodes shared)" $two
} -result [list worse "cannot read the count of shared nodes from: $sample (some nodes shared)"]

# Place and route a case, printing the outcome of a routing failure
proc route_case {cell} {
    set netlist [netlist::read [file join $::root tests/cases/cells/$cell/$cell.spice] $cell]
    set ports [dict get $netlist ports]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    set ordered [order::run $fingers $ports]
    if {[catch {ocs::place_and_route [dict get $ordered candidates] [dict get $ordered uses] $ports} placed]} {
        return [report_failure $cell $placed]
    }
    lassign $placed chosen layout result splits
    puts "tg2ser: [dict get $layout width] sites, [dict get $chosen breaks] breaks, $splits splits"
    dict get $result ok
}

# Keep the case last, so that the runner's tail of the log shows its outcome
test tg2ser.routes {ocs_case_tg2ser is placed and routed} -body {
    route_case ocs_case_tg2ser
} -result 1

finish_tests
