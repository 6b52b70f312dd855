# Search bound tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Run a script with procs replaced, then restore the real ones
proc with_stubs {stubs script} {
    set names {}
    foreach {name arguments body} $stubs {
        rename $name ${name}_real
        proc $name $arguments $body
        lappend names $name
    }
    set code [catch {uplevel 1 $script} result options]
    foreach name $names {
        rename $name {}
        rename ${name}_real $name
    }
    return -options $options $result
}

proc nand2_setup {} {
    set netlist [read_text $::nand2 nand2]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    return [list $fingers [order::net_uses $fingers [dict get $netlist ports]] [dict get $netlist ports]]
}

proc case_fingers {cell} {
    set netlist [netlist::read [file join $::root tests/cases/cells/$cell/$cell.spice] $cell]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    return [list $fingers [order::net_uses $fingers [dict get $netlist ports]] [dict get $netlist ports]]
}

# Negotiation passes

# Route nets A and B whose routes share as many nodes in each pass as the command gives
proc scripted_passes {command} {
    set ::routed [dict create]
    set ::sharing $command
    with_stubs {
        route::build {layout} {
            return {}
        }
        route::terminals {layout} {
            return {A {m,0,0 m,1,0} B {m,0,1 m,1,1}}
        }
        route::route_net {grid state net terminals isPort} {
            dict incr ::routed $net
            set nodes [list "m,$net"]
            set count [{*}$::sharing [dict get $::routed $net]]
            for {set site 1} {$site <= $count} {incr site} {
                lappend nodes "m,$site,9"
            }
            return [dict create nodes $nodes edges {} pin "" shadows {}]
        }
    } {
        set result [route::run {} {A B VDD VSS}]
    }
    puts "passes: ok [dict get $result ok] after [dict get $result passes] passes"
    return [list [dict get $result ok] [dict get $result passes]]
}

# Give shared nodes that fall by one a pass and are gone on the given pass
proc falling {clear pass} {
    return [expr {max(0, $clear - $pass)}]
}

# Give one shared node in every pass before the given one
proc stuck {clear pass} {
    return [expr {$pass < $clear ? 1 : 0}]
}

test route.passes_last {congestion that falls every pass and clears on pass 30 routes} -body {
    scripted_passes {falling 30}
} -result {1 30}

# Give shared nodes that fall by one a pass down to one on the given pass, and stay there
proc plateau {until pass} {
    return [expr {$pass < $until ? $until - $pass + 1 : 1}]
}

test route.passes_gaining {congestion that still falls on pass 30 goes on and clears on pass 31} -body {
    scripted_passes {falling 31}
} -result {1 31}

test route.passes_stopped {congestion that stops falling on pass 29 ends unrouted after pass 30} -body {
    scripted_passes {plateau 29}
} -result {0 30}

test route.passes_last_gain {congestion whose fewest comes on pass 30 takes one more pass and ends after pass 31} -body {
    scripted_passes {plateau 30}
} -result {0 31}

test route.most_last {congestion that falls every pass and clears on pass 60 routes} -body {
    scripted_passes {falling 60}
} -result {1 60}

test route.most_past {congestion that would clear on pass 61 stops unrouted after pass 60} -body {
    scripted_passes {falling 61}
} -result {0 60}

test route.stall_last {one shared node through 10 passes after its fewest, then clear on pass 11, routes} -body {
    scripted_passes {stuck 11}
} -result {1 11}

test route.stall_past {one shared node that would clear on pass 12 stops after 10 passes without progress} -body {
    scripted_passes {stuck 12}
} -result {0 11}

# Grid visits

test route.visit_budget {the inverter routes when its visits end at 2,000,000 and stops one visit later} -body {
    set netlist [read_text {.subckt inv A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
} inv]
    set ports [dict get $netlist ports]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    set ordered [order::run $fingers $ports]
    set layout [place::layout [dict get $ordered columns] [dict get $ordered uses]]
    route::reset
    route::run $layout $ports
    set need $route::visits
    puts "visits: the inverter routes in $need grid visits"
    set route::visits [expr {2000000 - $need}]
    set inside [dict get [route::run $layout $ports] ok]
    set route::visits [expr {2000000 - $need + 1}]
    catch {route::run $layout $ports} past
    list $inside $past
} -cleanup {
    route::reset
} -result {1 {routing stopped at the limit of 2000000 grid visits}}

# Unsplit phase and split rounds

# Place and route candidate orders with stub placements of 21 columns and a stub router
# A placement routes once it holds the needed splits, and until then it has the given number
# of shared nodes. Visits maps a router call to the grid visits spent when it returns.
proc scripted_splits {needed shared {candidates 1} {visits {}}} {
    set ::needed $needed
    set ::shared $shared
    set ::visitsAt $visits
    set ::calls 0
    set ::placements {}
    set candidate [dict create columns {} breaks 0 score {0 0 0 0}]
    with_stubs {
        place::layout {columns uses {gaps {}} {mode near}} {
            set positions {}
            for {set site 1} {$site <= 41} {incr site 2} {
                lappend positions $site
            }
            return [dict create width [expr {43 + [llength $gaps]}] positions $positions mode $mode gaps $gaps]
        }
        route::run {layout ports} {
            incr ::calls
            if {[dict exists $::visitsAt $::calls]} {
                set route::visits [dict get $::visitsAt $::calls]
            }
            set gaps [llength [dict get $layout gaps]]
            lappend ::placements [list [dict get $layout mode] $gaps]
            if {$gaps >= $::needed} {
                return [dict create ok 1 passes 1 routes {}]
            }
            set congested {}
            foreach site [lrange {10 20 30} 0 [expr {$::shared - 1}]] {
                lappend congested "m,$site,4"
            }
            return [dict create ok 0 passes 1 congested $congested failed "" routes {}]
        }
    } {
        set code [catch {ocs::place_and_route [lrepeat $candidates $candidate] {} {}} outcome]
    }
    set unsplit [llength [lsearch -all -index 1 $::placements 0]]
    if {$code} {
        puts "splits: $unsplit unsplit, [llength $::placements] routed in all, not routed"
        return [list $unsplit $outcome]
    }
    puts "splits: $unsplit unsplit, routed with [lindex $outcome 3] splits"
    return [list $unsplit "routed with [lindex $outcome 3] splits"]
}

# List the split counts of one mode's split placements
proc split_counts {mode} {
    set counts {}
    foreach placement $::placements {
        lassign $placement placed gaps
        if {$placed eq $mode && $gaps > 0} {
            lappend counts $gaps
        }
    }
    return $counts
}

# Route candidate orders of the given widths in sites with a stub router that routes the orders
# marked 1 and runs out of grid visits on those marked 2, and list the width kept and the
# placements tried
proc narrowest_routed {widths routes} {
    set ::routes $routes
    set ::placements {}
    set candidates {}
    foreach width $widths index [lsearch -all $widths *] {
        lappend candidates [dict create columns $index breaks 0 score [list 0 0 $width 0]]
    }
    set ::widths $widths
    with_stubs {
        place::layout {columns uses {gaps {}} {mode near}} {
            return [dict create width [lindex $::widths $columns] positions {1 3} mode $mode gaps $gaps index $columns]
        }
        route::run {layout ports} {
            set index [dict get $layout index]
            lappend ::placements "[expr {$index + 1}][string index [dict get $layout mode] 0]"
            if {[lindex $::routes $index] == 2} {
                error "routing stopped at the limit of 2000000 grid visits"
            }
            if {[lindex $::routes $index] == 1} {
                return [dict create ok 1 passes 1 routes {}]
            }
            return [dict create ok 0 passes 1 congested {m,1,4} failed "" routes {}]
        }
    } {
        set outcome [ocs::place_and_route $candidates {} {}]
    }
    return [list [dict get [lindex $outcome 1] width] $::placements]
}

test unsplit.narrower_after {after an order of 25 sites routes, one of 23 after it is tried and kept, and a second of 23 is not tried} -body {
    narrowest_routed {22 25 23 23} {0 1 1 1}
} -result {23 {1n 1f 2n 3n}}

test unsplit.narrower_before {an order of 22 sites after one of 23 that routes is kept, and one of 25 between them is not tried} -body {
    narrowest_routed {23 25 22} {1 1 1}
} -result {22 {1n 3n}}

test unsplit.narrower_fails {a narrower order that does not route leaves the wider one kept} -body {
    narrowest_routed {25 23} {1 0}
} -result {25 {1n 2n 2f}}

test unsplit.narrower_out_of_visits {a narrower order that runs out of grid visits leaves the wider one that routed} -body {
    narrowest_routed {25 23} {1 2}
} -result {25 {1n 2n}}

test unsplit.first_out_of_visits {an order that runs out of grid visits before any has routed stops the cell} -body {
    narrowest_routed {25 23} {2 1}
} -returnCodes error -result {routing stopped at the limit of 2000000 grid visits, on order 1 of 2, near fingers}

test unsplit.equal_not_tried {an order as wide as the one that routed is not tried} -body {
    narrowest_routed {23 23} {1 1}
} -result {23 1n}

test split.rounds_last {a placement that routes after its sixth split round routes} -body {
    list {*}[scripted_splits 6 1] [split_counts near] [split_counts far]
} -result {2 {routed with 6 splits} {1 2 3 4 5 6} {}}

test split.rounds_past {a placement that needs a seventh round is not routed, and both closest placements get six rounds} -body {
    list {*}[scripted_splits 7 1] [split_counts near] [split_counts far]
} -result {2 {routing failed in 2 placements unsplit of 1 order, and last for order 1, far fingers, with 6 splits after 1 pass (1 node shared)} {1 2 3 4 5 6} {1 2 3 4 5 6}}

test split.limit_last {three shared nodes a round reach 16 splits in the sixth round and route} -body {
    list {*}[scripted_splits 16 3] [split_counts near]
} -result {2 {routed with 16 splits} {3 6 9 12 15 16}}

test split.limit_past {a placement that needs 17 splits is not routed} -body {
    list {*}[scripted_splits 17 3] [split_counts near]
} -result {2 {routing failed in 2 placements unsplit of 1 order, and last for order 1, far fingers, with 16 splits after 1 pass (3 nodes shared)} {3 6 9 12 15 16}}

# Limits that grow with the cell: 16 splits up to 42 fingers, 17 from 43; 30 split passes up to 30
# fingers, then 5 x 31 / 3 = 51 at 31 and 100 at 60; 2,000,000 visits up to 30 fingers,
# 2,000,000 x 31^3 / 27,000 = 2,206,740 at 31, 16,000,000 at 60, and that ceiling past 60 (the
# formula gives 16,813,407 at 61)
test split.scale {the split count is 16 at 42 fingers, 17 at 43 and 24 at 60} -body {
    set counts [lmap fingers {2 42 43 60} {lindex [ocs::scale_splits $fingers] 0}]
    ocs::scale_splits 0
    set counts
} -result {16 16 17 24}

test split.scale_passes {split placements negotiate 30 passes up to 30 fingers, 51 at 31 and 100 at 60} -body {
    set counts [lmap fingers {2 30 31 60} {lindex [ocs::scale_splits $fingers] 1}]
    ocs::scale_splits 0
    set counts
} -result {30 30 51 100}

test route.scale {the visit count is 2,000,000 at 30 fingers, 2,206,740 at 31, 15,213,259 at 59, 16,000,000 at 60 and the ceiling at 61 and 76} -body {
    set counts [lmap fingers {2 30 31 59 60 61 76} {route::scale $fingers}]
    route::scale 0
    set counts
} -result {2000000 2000000 2206740 15213259 16000000 16000000 16000000}

test split.passes_restored {a split placement routes with the split passes, and the unsplit passes come back after it} -body {
    ocs::scale_splits 60
    set seen {}
    with_stubs {
        route::run {layout ports} {
            lappend ::seen [list $route::passes $route::most $route::stall]
            return [dict create ok 1 passes 1 routes {}]
        }
    } {
        set ::seen {}
        ocs::route_split {} {} "stub"
    }
    ocs::scale_splits 0
    list $::seen [list $route::passes $route::most $route::stall]
} -result {{{100 200 20}} {30 60 10}}

test split.scale_in_run {a scaled split count of 17 lets a placement that needs 17 splits route} -body {
    ocs::scale_splits 43
    set result [scripted_splits 17 3]
    ocs::scale_splits 0
    set result
} -result {2 {routed with 17 splits}}

# The unsplit phase goes on while the visits are at most half of the 2,000,000. The first two
# cases reach exactly half after the first and after the second placement, the others one visit
# more, which ends the phase inside an order and between two orders.
test split.half_visits {unsplit placements tried with visits at and one past half of the budget} -body {
    set tried {}
    foreach visits {{1 1000000} {2 1000000} {1 1000001} {2 1000001}} {
        lappend tried [lindex [scripted_splits 100 1 2 $visits] 0]
    }
    set tried
} -cleanup {
    route::reset
} -result {4 4 1 2}

# Kept orders

# Give each pair of P and N fingers of a chain of inverters a column of its own
proc chain_fingers {count} {
    set fingers {}
    set input A
    for {set index 1} {$index <= $count} {incr index} {
        set output [expr {$index == $count ? "Y" : "n$index"}]
        lappend fingers [dict create id p$index device MP$index type p d $output g $input s VDD w 1.12]
        lappend fingers [dict create id n$index device MN$index type n d $output g $input s VSS w 0.74]
        set input $output
    }
    return $fingers
}

proc permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        foreach rest [permutations [lreplace $items $index $index]] {
            lappend result [linsert $rest 0 [lindex $items $index]]
        }
    }
    return $result
}

# Order a chain of four inverters with stub improvement runs
# Each set of runs takes its results in turn from its own list of {value permutation} items, and
# the last item for every run left, so that every other item is found exactly once. Gives the
# kept scores in order.
proc scripted_orders {plain splitting} {
    set ::found [dict create 0 $plain 1 $splitting]
    set ::turn [dict create 0 0 1 0]
    set fingers [chain_fingers 4]
    set ::orders [permutations [order::pair $fingers]]
    with_stubs {
        order::stages {fingers} {
            return [list [lmap finger $fingers {dict set finger stage 0}] [list [dict create kind one fingers $fingers]]]
        }
        order::improve {columns uses effort {rank breaks}} {
            variable splitting
            set list [dict get $::found $splitting]
            set turn [dict get $::turn $splitting]
            dict incr ::turn $splitting
            lassign [lindex $list [expr {min($turn, [llength $list] - 1)}]] value index
            return [list $value [lindex $::orders $index]]
        }
    } {
        set ordered [order::run $fingers {A Y VDD VSS}]
    }
    set scores [lmap candidate [dict get $ordered candidates] {dict get $candidate score}]
    puts "orders: kept [llength $scores]: $scores"
    return $scores
}

# Make distinct orders of 10 sites with spans from 0 up
proc distinct_orders {count} {
    set items {}
    for {set index 0} {$index < $count} {incr index} {
        lappend items [list [list 0 0 10 $index] $index]
    }
    return $items
}

test order.keep_last {eight distinct orders are all kept} -body {
    set orders [distinct_orders 8]
    lmap score [scripted_orders $orders $orders] {lindex $score 3}
} -result {0 1 2 3 4 5 6 7}

test order.keep_past {of nine distinct orders the best eight are kept} -body {
    set orders [distinct_orders 9]
    lmap score [scripted_orders $orders $orders] {lindex $score 3}
} -result {0 1 2 3 4 5 6 7}

test order.best_plain_first {the best order without new pairings stays first when it sorts first, and is kept once} -body {
    scripted_orders {{{0 0 5 0} 0} {{0 0 9 0} 4}} {{{0 0 6 0} 1} {{0 0 7 0} 2} {{0 0 8 0} 3} {{0 0 5 0} 0}}
} -result {{0 0 5 0} {0 0 6 0} {0 0 7 0} {0 0 8 0} {0 0 9 0}}

test order.best_plain_second {the best order without new pairings moves up from fourth to second} -body {
    scripted_orders {{{0 0 5 0} 0} {{0 0 9 0} 4}} {{{0 0 3 0} 1} {{0 0 4 0} 2} {{0 0 4 1} 3}}
} -result {{0 0 3 0} {0 0 5 0} {0 0 4 0} {0 0 4 1} {0 0 9 0}}

test order.best_plain_alternating {the best order without new pairings stays second when the second search's orders alternate with the main ones} -body {
    scripted_orders {{{1 1 5 0} 0}} {{{0 1 3 0} 1} {{2 0 9 0} 2}}
} -result {{0 1 3 0} {1 1 5 0} {2 0 9 0}}

# The main orders rank 1, 2, 3, 4 and by overflow first 4, 3, 1, 2, so the kept orders alternate
# as 1, 4, 2, 3 once the repeats are dropped
test order.alternate {when the best order overflows the kept orders alternate, the main ranking first} -body {
    scripted_orders {{{0 1 3 0} 1}} {{{0 2 3 0} 2} {{1 0 9 0} 3} {{2 0 8 0} 4}}
} -result {{0 1 3 0} {2 0 8 0} {0 2 3 0} {1 0 9 0}}

# Column scores

proc count_columns {command operation} {
    incr ::scored [llength [lindex $command 1]]
}

# Count the columns that one improvement run scores
proc scored_columns {columns uses effort} {
    set ::scored 0
    trace add execution order::score enter count_columns
    set code [catch {order::improve $columns $uses $effort} result]
    trace remove execution order::score enter count_columns
    if {$code} {
        return -code error $result
    }
    return [list $::scored $result]
}

# A run of the NAND2 from its paired order scores 13 columns: five orders of two columns, then
# a parted column of three, which an effort of 12 cannot take. That order is no better, so the
# shortened run still ends on the full run's result.
test order.effort_nand2 {NAND2 runs under efforts of 12, 13 and 14 score 10, 13 and 13 columns} -setup {
    set order::splitting 1
} -body {
    lassign [nand2_setup] fingers uses
    set columns [order::pair $fingers]
    lassign [scored_columns $columns $uses 1000000] need free
    set outcome [list $need]
    foreach effort [list [expr {$need - 1}] $need [expr {$need + 1}]] {
        lassign [scored_columns $columns $uses $effort] scored result
        lappend outcome [list $effort $scored [expr {$result eq $free}]]
    }
    puts "effort: a full NAND2 run scores $need columns; effort, scored, full result: [lrange $outcome 1 end]"
    set outcome
} -result {13 {12 10 1} {13 13 1} {14 13 1}}

test order.effort_never_passed {no NAND2 run under an effort from 2 to 14 scores past it} -setup {
    set order::splitting 1
} -body {
    lassign [nand2_setup] fingers uses
    set columns [order::pair $fingers]
    set past {}
    for {set effort 2} {$effort <= 14} {incr effort} {
        if {[lindex [scored_columns $columns $uses $effort] 0] > $effort} {
            lappend past $effort
        }
    }
    set past
} -result {}

test order.effort_below_start {an effort under the starting order's column count is refused} -body {
    lassign [nand2_setup] fingers uses
    order::improve [order::pair $fingers] $uses 1
} -returnCodes error -result {an effort of 1 column scores cannot score the 2 columns of the starting order}

proc record_effort {command operation} {
    lappend ::efforts [lindex $command 3]
}

# The cell's count of 769,000 less the stage, window and second parts (40,000 each)
# leaves 649,000 for 2 x (49 + 4) runs: 6,122 each.
test order.share {each of the 2 x 49 runs of a cell of one stage gets a share of 649,000 / 106 = 6,122 column scores} -body {
    lassign [nand2_setup] fingers uses ports
    set ::efforts {}
    trace add execution order::improve enter record_effort
    set code [catch {order::run $fingers $ports} message]
    trace remove execution order::improve enter record_effort
    list $code [llength $::efforts] [lsort -unique $::efforts]
} -result {0 98 6122}

test order.share_floor {a main part one column score short of a share of 96 is refused, and one that gives 96 runs} -setup {
    set saved $order::count
} -body {
    lassign [nand2_setup] fingers uses ports
    set parts [expr {$order::stageCount + $order::windowCount + $order::secondCount}]
    set runs [expr {2 * ($order::tries + 1 + $order::arrangements)}]
    set order::count [expr {$parts + 96 * $runs - 1}]
    catch {order::run $fingers $ports} refused
    set order::count [expr {$parts + 96 * $runs}]
    set ordered [order::run $fingers $ports]
    list $refused [dict get $ordered breaks]
} -cleanup {
    set order::count $saved
} -result {{a share of 95 column scores a run is less than the finger limit of 96} 0}

test order.sweeps {a run whose every order scores better stops after 24 sweeps} -setup {
    set order::splitting 0
} -body {
    lassign [nand2_setup] fingers uses
    set ::better 0
    with_stubs {
        order::score {columns uses} {
            incr ::scored [llength $columns]
            return [list 0 0 0 [incr ::better -1]]
        }
    } {
        set ::scored 0
        order::improve [order::pair $fingers] $uses 6122
    }
    # the starting order, then three orders of two columns a sweep
    set ::scored
} -cleanup {
    set order::splitting 1
} -result [expr {2 + 24 * 3 * 2}]

# The adder's paired order is far from a good one, so its run uses its whole share.
test order.share_real_run {a scored run of ocs_case_fa28 stops inside its share, less than one order short of it} -setup {
    set order::splitting 0
} -body {
    lassign [case_fingers ocs_case_fa28] fingers uses
    set columns [order::pair $fingers]
    set scored [lindex [scored_columns $columns $uses 6122] 0]
    puts "share: an ocs_case_fa28 run scores $scored of 6122 columns"
    list [expr {$scored <= 6122}] [expr {$scored > 6122 - [llength $fingers]}]
} -cleanup {
    set order::splitting 1
} -result {1 1}

# Count the columns of every run of the adder with a score that always improves and always
# overflows, so that every search runs and every run ends at its effort. The stage searches, the
# arrangements, the main runs (2 x 49, and two for each arrangement kept), the windowed moves and
# the second search each stay within theirs.
proc start_run {command operation} {
    lappend ::runs [list [lindex $command 0] [lindex $command 3] 0]
}

proc keep_arrangements {command code result operation} {
    set ::arranged $result
}

test order.share_all_runs {no run of ocs_case_fa28 scores past its effort, the main runs number exactly 2 x (49 + the arrangements kept), and the cell stays within 769,000} -body {
    lassign [case_fingers ocs_case_fa28] fingers uses ports
    set ::runs {}
    set ::arranged {}
    set ::better 0
    set ::total 0
    foreach name {order::improve order::edge_improve order::arrange} {
        trace add execution $name enter start_run
    }
    trace add execution order::arrange leave keep_arrangements
    set code [catch {
        with_stubs {
            order::score {columns uses} {
                incr ::total [llength $columns]
                if {[llength $::runs]} {
                    lset ::runs end 2 [expr {[lindex $::runs end 2] + [llength $columns]}]
                }
                return [list 0 1 0 [incr ::better -1]]
            }
        } {
            order::run $fingers $ports
        }
    } message]
    foreach name {order::improve order::edge_improve order::arrange} {
        trace remove execution $name enter start_run
    }
    trace remove execution order::arrange leave keep_arrangements
    set past [lmap run $::runs {expr {[lindex $run 2] > [lindex $run 1] ? $run : [continue]}}]
    set main [lmap run $::runs {expr {[lindex $run 1] == 6122 ? [lindex $run 2] : [continue]}}]
    set kept [llength $::arranged]
    puts "share: [llength $::runs] runs, [llength $main] of them main runs of [tcl::mathfunc::min {*}$main] to [tcl::mathfunc::max {*}$main] columns, arrangements kept: $kept, $::total columns in all"
    list $code $past [expr {$kept > 0}] [expr {[llength $main] - 2 * ($order::tries + 1 + $kept)}] \
        [expr {$::total <= 769000}]
} -result {0 {} 1 0 1}

finish_tests
