# Stage ordering tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc read_fingers {text cell} {
    set netlist [read_text $text $cell]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    return [list $fingers [order::net_uses $fingers [dict get $netlist ports]] [dict get $netlist ports]]
}

# Device names of each stage, and the kind of each
proc stage_devices {stages} {
    lmap stage $stages {lmap finger [dict get $stage fingers] {dict get $finger device}}
}

proc gates {columns} {
    lmap column $columns {dict get $column gate}
}

# A latch: clock inverter, input transmission gate, storage inverter and clocked feedback
# inverter. The gate and the feedback inverter meet at M, and D is a port, so the three stages are
# the clock inverter, the gate with the feedback inverter, and the storage inverter.
set latch {* latch
.subckt latch D CLK Q VDD VSS
MP1 CLKN CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 CLKN CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 M CLK D VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 M CLKN D VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 Q M VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 Q M VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP4 n1 Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP5 M CLKN n1 VDD sg13_lv_pmos w=1.12u l=0.13u
MN5 M CLK n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 n2 Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
}

test stages.latch {a latch has three stages: clock inverter, input gate with feedback, storage inverter} -body {
    lassign [read_fingers $latch latch] fingers
    lassign [order::stages $fingers] marked stages
    list [stage_devices $stages] [lmap finger $marked {dict get $finger stage}]
} -result {{{MP1 MN1} {MP2 MN2 MP4 MP5 MN5 MN4} {MP3 MN3}} {0 0 1 1 2 2 1 1 1 1}}

# Two instances of one AOI21 and an inverter at the top
set aoi_pair {* two AOI21 instances
.subckt aoi A1 A2 B Y VDD VSS
MP1 n1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 n1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 Y B n1 VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A1 n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt aoi_pair A B C D E Y VDD VSS
x1 A B C m VDD VSS aoi
x2 m D E y1 VDD VSS aoi
MP1 Y y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
}

test stages.blocks {each instance is a stage of its subcircuit's kind, and the inverter a stage of its own} -body {
    lassign [read_fingers $aoi_pair aoi_pair] fingers
    lassign [order::stages $fingers] marked stages
    list [stage_devices $stages] [lmap stage $stages {dict get $stage kind}]
} -result {{{x1_MP1 x1_MP2 x1_MP3 x1_MN1 x1_MN2 x1_MN3} {x2_MP1 x2_MP2 x2_MP3 x2_MN1 x2_MN2 x2_MN3} {MP1 MN1}} {{subcircuit aoi {0 1 2 3 4 5}} {subcircuit aoi {0 1 2 3 4 5}} {stage Y}}}

proc record_start {command operation} {
    lappend ::starts [lmap column [lindex $command 1] {
        set finger [dict get $column p]
        expr {$finger eq "" ? "" : [dict get $finger device]}
    }]
}

test stages.one_search {two instances of one subcircuit get one search, and the second takes its order} -body {
    lassign [read_fingers $aoi_pair aoi_pair] fingers uses
    lassign [order::stages $fingers] fingers stages
    set ::starts {}
    trace add execution order::improve enter record_start
    expr {srand($order::seed)}
    set orders [order::stage_orders $stages $uses 20000]
    trace remove execution order::improve enter record_start
    set searched [lsort -unique [lmap start $::starts {string range [lindex $start 0] 0 2}]]
    set first [lmap column [lindex $orders 0] {string range [dict get $column p device] 3 end}]
    set second [lmap column [lindex $orders 1] {string range [dict get $column p device] 3 end}]
    puts "stages: [llength $::starts] runs, on $searched; x1 order $first, x2 order $second"
    list [llength $::starts] $searched [expr {$first eq $second}] [llength [lindex $orders 2]]
} -result [list [expr {$order::stageTries + 1}] x1_ 1 1]

test stages.one_search_gates {the second instance's order keeps its own gate nets in the first's sequence} -body {
    lassign [read_fingers $aoi_pair aoi_pair] fingers uses
    lassign [order::stages $fingers] fingers stages
    expr {srand($order::seed)}
    set orders [order::stage_orders $stages $uses 20000]
    set map {A m B D C E}
    expr {[string map $map [gates [lindex $orders 0]]] eq [gates [lindex $orders 1]]}
} -result 1

# A NAND2 whose N stack lists B first, once with both inputs on one net and once not. Paired in
# the tied instance, its P and N fingers of inner gates A and B share columns, which the other
# instance cannot take, so the two are kinds of their own in either list order.
set tied {* tied instance
.subckt nd A B Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt tied A C D Y Z VDD VSS
x1 A A Y VDD VSS nd
x2 C D Z VDD VSS nd
.ends
}

proc tied_run {text} {
    lassign [read_fingers $text tied] fingers uses ports
    lassign [order::stages $fingers] marked stages
    set ordered [order::run $fingers $ports]
    set placed 0
    foreach column [dict get $ordered columns] {
        foreach type {p n} {
            incr placed [expr {[dict get $column $type] ne ""}]
        }
    }
    list [llength [lsort -unique [lmap stage $stages {dict get $stage kind}]]] $placed
}

test stages.tied_instance {an instance with tied inputs is a kind of its own, and every finger is placed, in both list orders} -body {
    set swapped [string map [list "x1 A A Y VDD VSS nd\nx2 C D Z VDD VSS nd" "x2 C D Z VDD VSS nd\nx1 A A Y VDD VSS nd"] $tied]
    list [tied_run $tied] [tied_run $swapped] [expr {$swapped ne $tied}]
} -result {{2 8} {2 8} 1}

test stages.mapped_empty {a mapped order that would leave a column empty is searched on its own} -body {
    lassign [read_fingers $tied tied] fingers uses
    lassign [order::stages $fingers] fingers stages
    # give the two instances one kind, as if they were wired alike
    set stages [lmap stage $stages {dict set stage kind same}]
    expr {srand($order::seed)}
    set orders [order::stage_orders $stages $uses 20000]
    list [llength [lindex $orders 1]] [expr {"" in [lindex $orders 1]}]
} -result {2 0}

proc record_splitting {command operation} {
    lappend ::modes $order::splitting
}

test stages.plain_search {the stage search pairs no fingers anew, and leaves stages of one or two columns unsearched} -body {
    lassign [read_fingers $nand2 nand2] nandFingers nandUses
    lassign [order::stages $nandFingers] nandFingers nandStages
    lassign [read_fingers $aoi_pair aoi_pair] fingers uses
    lassign [order::stages $fingers] fingers stages
    set ::modes {}
    trace add execution order::improve enter record_splitting
    expr {srand($order::seed)}
    order::stage_orders [concat $nandStages [lrange $stages 2 2]] $uses 20000
    set small [llength $::modes]
    order::stage_orders [concat $nandStages [lrange $stages 0 0]] [dict merge $uses $nandUses] 20000
    trace remove execution order::improve enter record_splitting
    list $small [lsort -unique $::modes] [llength $::modes] $order::splitting
} -result [list 0 0 [expr {$order::stageTries + 1}] 1]

# Arrangement with a crossing count stub: columns carry numbers in their gate names, and each
# neighbouring pair whose numbers differ by d adds d - 1, so only the numbers in sequence reach 0.
proc numbered {numbers} {
    lmap number $numbers {dict create gate $number p "" n ""}
}

proc sequence_score {columns uses} {
    set overflow 0
    set numbers [gates $columns]
    foreach a [lrange $numbers 0 end-1] b [lrange $numbers 1 end] {
        incr overflow [expr {abs($b - $a) - 1}]
    }
    return [list 0 $overflow [llength $columns] 0]
}

proc arranged {orders effort} {
    rename order::score order::score_real
    proc order::score {columns uses} {sequence_score $columns $uses}
    set code [catch {order::arrange $orders {} $effort} result options]
    rename order::score {}
    rename order::score_real order::score
    return -options $options $result
}

# With breaks that fall as the overflow rises, only a ranking by overflow first reaches 0. The
# climb from the netlist's sequence alone reaches it within 100 column scores (16 arrangements of
# 6 columns).
proc contrary_score {columns uses} {
    lassign [sequence_score $columns $uses] breaks overflow sites span
    return [list [expr {10 - $overflow}] $overflow $sites $span]
}

test arrange.overflow_first {arrangements rank overflow before breaks} -body {
    set orders [list [numbered {5 6}] [numbered {2 1}] [numbered {3 4}]]
    rename order::score order::score_real
    proc order::score {columns uses} {contrary_score $columns $uses}
    set code [catch {order::arrange $orders {} 100} result]
    rename order::score {}
    rename order::score_real order::score
    list [lindex [sequence_score [lindex $result 0] {}] 1] [llength $result]
} -result {0 1}

# Under a score that never changes, every start is its own result, so the kept count is the bound
test arrange.keep {of many equal arrangements 4 are kept, and none is another reversed} -body {
    set orders [list [numbered {1 2}] [numbered {3 4}] [numbered {5 6}]]
    rename order::score order::score_real
    proc order::score {columns uses} {list 0 0 [llength $columns] 0}
    expr {srand(1)}
    set code [catch {order::arrange $orders {} 5000} result]
    rename order::score {}
    rename order::score_real order::score
    set mirrors 0
    foreach a $result {
        foreach b $result {
            if {[gates $a] eq [lreverse [gates $b]]} {
                incr mirrors
            }
        }
    }
    list [llength $result] $mirrors
} -result {4 0}

# Stages (5 6), (2 1) and (3 4) give 5 6 2 1 3 4 in netlist order, an overflow of 3 + 0 + 1 + 0.
# The least overflow, 0, needs the second stage flipped and the first moved to an end.
test arrange.least_overflow {three stages from an overflow of 4 reach 0 by one flip and one move} -body {
    set orders [list [numbered {5 6}] [numbered {2 1}] [numbered {3 4}]]
    set start [lindex [sequence_score [order::joined $orders {{0 0} {1 0} {2 0}}] {}] 1]
    set best [lindex [arranged $orders 1000] 0]
    set numbers [gates $best]
    list $start [lindex [sequence_score $best {}] 1] [expr {$numbers in {{1 2 3 4 5 6} {6 5 4 3 2 1}}}]
} -result {4 0 1}

test arrange.effort {an arrangement stops within its column count} -body {
    set orders [list [numbered {5 6}] [numbered {2 1}] [numbered {3 4}]]
    set ::scored 0
    rename order::score order::score_real
    proc order::score {columns uses} {
        incr ::scored [llength $columns]
        sequence_score $columns $uses
    }
    catch {order::arrange $orders {} 40} result
    rename order::score {}
    rename order::score_real order::score
    list $::scored [llength $result]
} -result {36 1}

# Four stages of five numbered columns each, in sequence but for columns 10 and 11 swapped across
# the middle edge, under the sequence stub: an overflow of 2 where the sequence gives 0. Each pair
# costs three orders of 20 columns. A whole-row run scores the start, then every pair with i from 0
# to 8, so its repairing swap of (9, 10) ends at 20 + 60 (19 + 18 + ... + 11) + 20 = 8,140 column
# scores. The swap makes edges at 5, 9, 10, 11 and 15, and each edge gets (count - 20) / 5. At edge
# 10 the pairs run (7, 10), (7, 11), (7, 12), (8, 10), (8, 11), (8, 12) and then (9, 10), whose
# swap is the 19th order there, so the windowed moves repair it when each edge gets 19 x 20 = 380,
# at a count of 20 + 5 x 380 = 1,920, and not at 1,919.
proc staged {numbers} {
    lmap number $numbers {
        dict create gate $number p [dict create stage [expr {($number - 1) / 5}]] n ""
    }
}

proc windowed {command columns effort} {
    set ::scored 0
    rename order::score order::score_real
    proc order::score {columns uses} {
        incr ::scored [llength $columns]
        sequence_score $columns $uses
    }
    set code [catch {order::$command $columns {} $effort} result options]
    rename order::score {}
    rename order::score_real order::score
    return -options $options [list [lindex $result 0 1] [gates [lindex $result 1]] $::scored]
}

set swapped [staged {1 2 3 4 5 6 7 8 9 11 10 12 13 14 15 16 17 18 19 20}]

test window.mid_row_edge {windowed moves repair a swap at the middle edge that a whole-row run of the same count leaves} -setup {
    set order::splitting 0
} -body {
    lassign [windowed improve $swapped 1920] rowOverflow rowOrder rowScored
    lassign [windowed edge_improve $swapped 1920] edgeOverflow edgeOrder edgeScored
    puts "window: overflow 2 before; whole-row run $rowOverflow after $rowScored column scores, windowed moves $edgeOverflow after $edgeScored"
    list $rowOverflow $edgeOverflow [expr {$edgeOrder eq [lsort -integer $edgeOrder]}]
} -cleanup {
    set order::splitting 1
} -result {2 0 1}

test window.whole_row_reach {a whole-row run repairs the same swap with 8,140 column scores, not 8,139} -setup {
    set order::splitting 0
} -body {
    list [lindex [windowed improve $swapped 8139] 0] [lindex [windowed improve $swapped 8140] 0]
} -cleanup {
    set order::splitting 1
} -result {2 0}

test window.count {windowed moves repair the swap at a count of 1,920 and not 1,919, and never score past it} -setup {
    set order::splitting 0
} -body {
    lassign [windowed edge_improve $swapped 1919] before beforeOrder beforeScored
    lassign [windowed edge_improve $swapped 1920] after afterOrder afterScored
    list $before $beforeScored $after [expr {$afterScored <= 1920}]
} -cleanup {
    set order::splitting 1
} -result {2 1820 0 1}

# Eight stages of five columns with swaps at (19, 20) and (34, 35) make 11 edges. At the count of
# one order of the windowed moves, 10,000, each edge gets (10,000 - 40) / 11 = 905, or 22 orders of
# 40 columns, and each swap is the 19th order at its edge. At 5,000 each edge gets 11 orders.
test window.last_edges {at 10,000 column scores the swaps at a middle edge and near the right end of 40 columns are both repaired, and at 5,000 neither} -setup {
    set order::splitting 0
} -body {
    set numbers {}
    for {set number 1} {$number <= 40} {incr number} {
        lappend numbers $number
    }
    set numbers [lreplace [lreplace $numbers 19 20 21 20] 34 35 36 35]
    list [lindex [windowed edge_improve [staged $numbers] [expr {$order::windowCount / 4}]] 0] \
        [lindex [windowed edge_improve [staged $numbers] 5000] 0]
} -cleanup {
    set order::splitting 1
} -result {0 4}

proc record_pair {command operation} {
    lappend ::pairs [list [lindex $command 2] [lindex $command 3]]
}

test window.pairs {at an edge at column 5 the moves pair each of columns 2 to 4 with each of columns 5 to 7} -setup {
    set order::splitting 0
} -body {
    set ::pairs {}
    trace add execution order::moves enter record_pair
    windowed edge_improve [staged {1 2 3 4 5 6 7 8 9 10}] 1000
    trace remove execution order::moves enter record_pair
    set ::pairs
} -cleanup {
    set order::splitting 1
} -result {{2 5} {2 6} {2 7} {3 5} {3 6} {3 7} {4 5} {4 6} {4 7}}

test window.start_count {windowed moves refuse a count under the starting order's columns} -body {
    order::edge_improve [staged {1 2 3 4 5 6}] {} 5
} -returnCodes error -result {an effort of 5 column scores cannot score the 6 columns of the starting order}

# Second search ranking: a break costs three sites and a contacted node two, so sites rank first
test second.sites_first {ranked by overflow, (4 breaks, 0, 28 sites) comes before (3, 0, 30), in both list orders} -body {
    set a [list {3 0 30 10} a]
    set b [list {4 0 28 10} b]
    list [lindex [lsort -command {order::compare_by overflow} [list $a $b]] 0 1] \
        [lindex [lsort -command {order::compare_by overflow} [list $b $a]] 0 1] \
        [lindex [lsort -command {order::compare_by breaks} [list $a $b]] 0 1] \
        [lindex [lsort -command {order::compare_by breaks} [list $b $a]] 0 1]
} -result {b b a a}

test second.overflow_first {ranked by overflow, (1 break, 0, 40 sites) comes before (0, 1, 20), in both list orders} -body {
    set a [list {0 1 20 10} a]
    set b [list {1 0 40 10} b]
    list [lindex [lsort -command {order::compare_by overflow} [list $a $b]] 0 1] \
        [lindex [lsort -command {order::compare_by overflow} [list $b $a]] 0 1]
} -result {b b}

# Searches of order::run, with a score that always improves and overflows, so that every search
# runs: each improvement or windowed run is listed by its ranking
proc record_rank {command operation} {
    lappend ::ranks "[namespace tail [lindex $command 0]] [expr {[llength $command] > 4 ? [lindex $command 4] : "breaks"}]"
}

test second.searches {the main runs and windowed moves rank breaks first and the second search overflow first} -body {
    lassign [read_fingers $latch latch] fingers uses ports
    set ::ranks {}
    set ::better 0
    rename order::score order::score_real
    proc order::score {columns uses} {
        return [list 0 1 0 [incr ::better -1]]
    }
    trace add execution order::improve enter record_rank
    trace add execution order::edge_improve enter record_rank
    set code [catch {order::run $fingers $ports} message]
    trace remove execution order::improve enter record_rank
    trace remove execution order::edge_improve enter record_rank
    rename order::score {}
    rename order::score_real order::score
    # the stage search runs one stage of more than two columns, with the paired order and 6 tries
    set stage [lrange $::ranks 0 6]
    set rest [lrange $::ranks 7 end]
    set firstOverflow [lsearch -glob $rest "* overflow"]
    list $code [lsort -unique $stage] [lsort -unique [lrange $rest 0 [expr {$firstOverflow - 1}]]] \
        [lsort -unique [lrange $rest $firstOverflow end]]
} -result {0 {{improve breaks}} {{edge_improve breaks} {improve breaks}} {{edge_improve overflow} {improve overflow}}}

# Runs from the stage arrangements come after the others, so among equal scores the netlist's own
# order, the first run, is kept first
test second.seeds_last {with every run scoring equal, the first kept order is the netlist's paired order} -body {
    lassign [read_fingers $latch latch] fingers uses ports
    rename order::improve order::improve_real
    proc order::improve {columns uses effort {rank breaks}} {
        return [list {0 0 5 0} $columns]
    }
    set code [catch {order::run $fingers $ports} ordered]
    rename order::improve {}
    rename order::improve_real order::improve
    lassign [order::stages $fingers] marked
    set paired [order::order_key [lindex [order::orient [order::pair $marked]] 1]]
    list $code [expr {[order::order_key [dict get $ordered columns]] eq $paired}]
} -result {0 1}

# Main runs of the adder, with improvement runs that keep their start and windowed moves that
# change nothing. Its four stages, each left in its paired order, give three kept arrangements
# under the real score. Each set of main runs takes the paired order, then the 48 trails, then the
# arrangements in the order they were kept.
proc keep_arrangements {command code result operation} {
    set ::arranged $result
}

test arrange.main_runs {each kept arrangement of the adder starts exactly one main run in each set, after the paired order and the 48 trails} -body {
    set netlist [netlist::read [file join $::root tests/cases/cells/ocs_case_fa28/ocs_case_fa28.spice] ocs_case_fa28]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    set share [expr {($order::count - $order::stageCount - $order::windowCount - $order::secondCount)
        / (2 * ($order::tries + 1 + $order::arrangements))}]
    set ::starts {}
    set ::arranged {}
    rename order::improve order::improve_real
    proc order::improve {columns uses effort {rank breaks}} {
        lappend ::starts [list $order::splitting $effort $columns]
        return [list {0 0 5 0} $columns]
    }
    rename order::edge_improve order::edge_improve_real
    proc order::edge_improve {columns uses effort {rank breaks}} {
        return [list {0 0 5 0} $columns]
    }
    trace add execution order::arrange leave keep_arrangements
    set code [catch {order::run $fingers [dict get $netlist ports]} message]
    trace remove execution order::arrange leave keep_arrangements
    rename order::improve {}
    rename order::improve_real order::improve
    rename order::edge_improve {}
    rename order::edge_improve_real order::edge_improve
    set kept [llength $::arranged]
    set main [lmap start $::starts {expr {[lindex $start 1] == $share ? $start : [continue]}}]
    set first [expr {$order::tries + 1}]
    set sets {}
    foreach splitting {0 1} {
        set runs [lsearch -all -inline -index 0 $main $splitting]
        set seeded [lmap start [lrange $runs $first end] {lindex $start 2}]
        lappend sets [list [llength $runs] [expr {$seeded eq $::arranged}]]
    }
    puts "arrange: $kept arrangements kept, [llength $main] main runs; runs and arrangements in place, without and with new pairings: $sets"
    list $code $kept [llength $main] $sets
} -result {0 3 104 {{52 1} {52 1}}}

# Score parts

# Random orders of the adder, reached by random moves and new pairings from its paired order
proc random_orders {count} {
    set netlist [netlist::read [file join $::root tests/cases/cells/ocs_case_fa28/ocs_case_fa28.spice] ocs_case_fa28]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    set uses [order::net_uses $fingers [dict get $netlist ports]]
    set columns [order::pair $fingers]
    expr {srand(7)}
    set orders {}
    while {[llength $orders] < $count} {
        set i [order::random_int [llength $columns]]
        set j [order::random_int [llength $columns]]
        if {$i < $j} {
            set moves [order::moves $columns $i $j]
            set columns [lindex $moves [order::random_int [llength $moves]]]
            lappend orders $columns
        }
    }
    return [list $orders $uses]
}

# A gap before column -1 never applies, so it takes place::positions through its general path
test score.unsplit_positions {the ordering's positions equal the general ones on 200 random orders of the adder} -body {
    lassign [random_orders 200] orders uses
    set differ 0
    foreach columns $orders {
        set oriented [lindex [order::orient $columns] 1]
        if {[place::positions $oriented $uses] ne [place::positions $oriented $uses {-1}]} {
            incr differ
        }
    }
    set differ
} -result 0

# Count a row's breaks over every orientation of its fingers
proc row_breaks {columns type} {
    set sequence {}
    set position 0
    foreach column $columns {
        set finger [dict get $column $type]
        if {$finger ne ""} {
            lappend sequence [list $position [dict get $finger d] [dict get $finger s]]
        }
        incr position
    }
    set least ""
    for {set mask 0} {$mask < (1 << [llength $sequence])} {incr mask} {
        set breaks 0
        set index 0
        foreach item $sequence {
            lassign $item position d s
            set flip [expr {($mask >> $index) & 1}]
            set left [expr {$flip ? $s : $d}]
            if {$index && !($position == $lastPosition + 1 && $lastRight eq $left)} {
                incr breaks
            }
            set lastPosition $position
            set lastRight [expr {$flip ? $d : $s}]
            incr index
        }
        if {$least eq "" || $breaks < $least} {
            set least $breaks
        }
    }
    return $least
}

test score.row_orient {each row's orientation gives the fewest breaks of every orientation, on 20 random orders of the adder} -body {
    lassign [random_orders 20] orders uses
    set differ 0
    foreach columns $orders {
        foreach type {p n} {
            if {[lindex [order::row_orient $columns $type] 0] != [row_breaks $columns $type]} {
                incr differ
            }
        }
    }
    set differ
} -result 0

# One ordering count
proc record_call {command operation} {
    lappend ::calls [lindex $command 0]
}

test count.one_stage {a cell of one stage runs no stage search} -body {
    set netlist [read_text $nand2 nand2]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    set ::calls {}
    trace add execution order::stage_orders enter record_call
    trace add execution order::arrange enter record_call
    trace add execution order::edge_improve enter record_call
    order::run $fingers [dict get $netlist ports]
    trace remove execution order::stage_orders enter record_call
    trace remove execution order::arrange enter record_call
    trace remove execution order::edge_improve enter record_call
    set ::calls
} -result {}

finish_tests
