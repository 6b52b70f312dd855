# Routing model tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Fold, order and place a netlist in one finger placement
proc build {text cell {mode near}} {
    set netlist [read_text $text $cell]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    set ordered [order::run $fingers [dict get $netlist ports]]
    set layout [place::layout [dict get $ordered columns] [dict get $ordered uses] {} $mode]
    return [dict create netlist $netlist ordered $ordered layout $layout]
}

# Tracks on which the gate at a site takes a contact
proc gate_tracks {layout site} {
    set tracks {}
    foreach node [dict get $layout poly terminals $site] {
        if {[dict exists $layout poly contactable $node]} {
            lappend tracks [lindex [split $node ,] 2]
        }
    }
    return [lsort -integer $tracks]
}

# Tracks of a net's gate contacts in a routed result
proc contact_tracks {result net} {
    set tracks {}
    foreach edge [dict get $result routes $net edges] {
        lassign $edge from to
        if {[string index $from 0] ne [string index $to 0]} {
            lappend tracks [lindex [split $from ,] 2]
        }
    }
    return [lsort -integer -unique $tracks]
}

set narrow {* inverter of narrow devices
.subckt narrow A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
}

set stacks {* two series stacks, so that A and B share uncontacted diffusion in both rows
.subckt stacks A B Y VDD VSS
MP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
}


# Gate contacts at many heights

# Near placement of 0.42 um fingers: N at 1.02 to 1.44 um, P at 2.29 to 2.71 um. A pad reaches
# 0.15 um from its track and keeps 0.07 um from diffusion, so it fits on tracks 0 (0.52), 4 (1.88)
# and 8 (3.24) only, the outer two on poly carried past the fingers' end caps.
test poly.narrow_near_tracks {0.42 um fingers placed near take gate contacts on tracks 0, 4 and 8} -body {
    set layout [dict get [build $narrow narrow near] layout]
    gate_tracks $layout [lindex [dict get $layout positions] 0]
} -result {0 4 8}

# Far placement: N at 0.59 to 1.01 um and P at 2.75 to 3.17 um, so the gap holds tracks 3, 4 and 5,
# and no outer track is clear.
test poly.narrow_far_tracks {0.42 um fingers placed far take gate contacts on tracks 3, 4 and 5} -body {
    set layout [dict get [build $narrow narrow far] layout]
    gate_tracks $layout [lindex [dict get $layout positions] 0]
} -result {3 4 5}

# Close A through a gate contact off the middle track: Metal1 on track 4 of the gate column
# belongs to another net, so A must use track 0 or 8.
test route.off_middle_gate_contact {with track 4 of the gate column taken, A closes through track 0 or 8} -body {
    set built [build $narrow narrow near]
    set layout [dict get $built layout]
    set site [lindex [dict get $layout positions] 0]
    rename route::build route::build_plain
    proc route::build {layout} [string map [list SITE $site] {
        set grid [route::build_plain $layout]
        dict set grid fixed "m,SITE,4" other
        return $grid
    }]
    set result [route::run $layout [dict get $built netlist ports]]
    rename route::build {}
    rename route::build_plain route::build
    list [dict get $result ok] [contact_tracks $result A]
} -match regexp -result {^1 (0|8|0 8)$}

# A pad on one track keeps other nets' poly off the tracks beside it in the same column
test route.pad_shadows {each poly node shadows the poly nodes above and below it in its column} -body {
    set layout [dict get [build $narrow narrow far] layout]
    set grid [route::build $layout]
    set site [lindex [dict get $layout positions] 0]
    list [dict get $grid shadows "p,$site,4"] [dict get $grid shadows "p,$site,3"]
} -result [list [list "p,1,5" "p,1,3"] [list "p,1,4" "p,1,2"]]

# Review: a gate column's node past the gate is made only where its poly back to the gate is
# clear. Here B's column has no N finger and stands at the contact site of A's N finger, so
# poly from track 0 up to B's gate would cross that diffusion and its contact.
set stub {* lone P finger beside a narrow N finger
.subckt stub A B Y VDD VSS
MP1 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y B X VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
}

test poly.stub_past_diffusion {no node of a gate column lies where its poly back to the gate crosses diffusion} -body {
    set layout [dict get [build $stub stub near] layout]
    set boxes {}
    foreach diffusion [dict get $layout diffusions] {
        lappend boxes [list [dict get $diffusion x0] [dict get $diffusion y0] [dict get $diffusion x1] [dict get $diffusion y1]]
    }
    set crossing {}
    foreach poly [dict get $layout polys] {
        set site [dict get $poly site]
        set x [dict get $poly x]
        foreach k {0 1 2 3 4 5 6 7 8} {
            if {![dict exists $layout poly nodes "p,$site,$k"]} {
                continue
            }
            set y [lindex [place::get tracks] $k]
            set low [expr {min($y, [dict get $poly y0])}]
            set high [expr {max($y, [dict get $poly y1])}]
            foreach part [list [list $low [dict get $poly y0]] [list [dict get $poly y1] $high]] {
                lassign $part a b
                if {$b > $a && ![place::poly_clear [list [expr {$x - 0.065}] $a [expr {$x + 0.065}] $b] $boxes]} {
                    lappend crossing "p,$site,$k"
                }
            }
        }
    }
    set sites {}
    foreach poly [dict get $layout polys] {
        dict set sites [dict get $poly net] [dict get $poly site]
    }
    list $crossing [dict exists $layout poly nodes "p,[dict get $sites B],0"]
} -result {{} 0}

# Review: a pad one track from where its own net's poly turns sideways leaves a 0.125 um notch
# (Gat.b), so the space between them is filled at pad width.
test draw.pad_fill {a pad at track 3 below the net's own sideways wire on track 4 is joined by a fill} -body {
    set route [dict create nodes {m,3,3 p,3,3 p,3,4 p,4,4} edges {{m,3,3 p,3,3} {p,3,3 p,3,4} {p,3,4 p,4,4}} \
        pin {} shadows {}]
    draw::pad_fills $route A
} -result {{poly 1.530 1.540 1.830 1.880 A}}

test draw.pad_fill_none {a pad with no poly of its own on the next track gets no fill} -body {
    set route [dict create nodes {m,3,3 p,3,3 p,4,3} edges {{m,3,3 p,3,3} {p,3,3 p,4,3}} pin {} shadows {}]
    draw::pad_fills $route A
} -result {}

# Review: two pads two tracks apart in one column share a shadow node but are 0.38 um apart, so
# the shared shadow costs nothing, while another net's drawn node there costs the penalty. The
# split site of the NAND2 has no contact, so the via alone costs 6 and the penalty is 4.
proc via_cost {owners shades} {
    set built [build $::nand2 nand2]
    set ordered [dict get $built ordered]
    set layout [place::layout [dict get $ordered columns] [dict get $ordered uses] {1}]
    set grid [route::build $layout]
    set site 3
    set state [dict create owners $owners shades $shades history {} penalty 4]
    set found [route::search $grid $state Y {} [list "m,$site,4"] [list targets [dict create "p,$site,4" 1]]]
    return [list [lindex $found 0] [lindex $found 2]]
}

test route.shared_shadow_is_free {a pad beside another net's shadow only is reached at the plain contact cost} -body {
    list [via_cost {} {p,3,3 X}] [via_cost {p,3,3 X} {}]
} -result {{{m,3,4 p,3,4} 6} {{m,3,4 p,3,4} 10}}

# Two input pins in neighbouring columns

test route.neighbour_pins {A and B gates one site apart both get 2 by 2 pins that share no node} -body {
    set built [build $stacks stacks]
    set layout [dict get $built layout]
    set result [route::run $layout [dict get $built netlist ports]]
    set sites {}
    foreach poly [dict get $layout polys] {
        dict set sites [dict get $poly net] [dict get $poly site]
    }
    set apart [expr {abs([dict get $sites A] - [dict get $sites B])}]
    set blocks {}
    foreach net {A B} {
        lappend blocks [route::block_nodes [dict get $result routes $net pin]]
    }
    set shared 0
    foreach node [lindex $blocks 0] {
        if {$node in [lindex $blocks 1]} {
            incr shared
        }
    }
    list $apart [dict get $result ok] [llength [lindex $blocks 0]] [llength [lindex $blocks 1]] $shared
} -result {1 1 4 4 0}

# Shipped cells: no net's drawn node lies in the shadow of another net's pad
proc shadow_clashes {cell} {
    set path [file join $::root cells $cell $cell.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set built [build $text $cell]
    set ordered [dict get $built ordered]
    lassign [ocs::place_and_route [dict get $ordered candidates] [dict get $ordered uses] \
        [dict get $built netlist ports]] chosen layout result splits
    set clashes 0
    dict for {net route} [dict get $result routes] {
        dict for {other otherRoute} [dict get $result routes] {
            if {$other eq $net} {
                continue
            }
            foreach node [dict get $route nodes] {
                if {$node in [dict get $otherRoute shadows]} {
                    incr clashes
                }
            }
        }
    }
    return [list [dict get $result ok] $clashes]
}

test route.xnx2_shadows {ocs_xnx2_1 routes with no node in another net's pad shadow} -body {
    shadow_clashes ocs_xnx2_1
} -result {1 0}

test route.mux2t_shadows {ocs_mux2t_1 routes with no node in another net's pad shadow} -body {
    shadow_clashes ocs_mux2t_1
} -result {1 0}

# Crossings against free tracks (review R14)

test order.overflow_hand_count {five inputs across a joined output overflow its 4 free tracks by 2} -body {
    set columns [crossing_order 0]
    set uses [crossing_uses $columns]
    set positions [place::positions $columns $uses]
    list $positions [order::overflow $columns $positions $uses]
} -result {{1 4 7 10 13 16 19 22 25 28 31} 2}

test order.join_at_edge {with the output column first the same columns overflow nowhere} -body {
    set columns [crossing_order 1]
    set uses [crossing_uses $columns]
    order::overflow $columns [place::positions $columns $uses] $uses
} -result 0

# The count keeps the lower of the near and far placements. The joined output's fingers (0.74 and
# 1.12 um) join across 5 tracks near and 6 far, so the far count is 4 against the near count of 2.
# No widths of the kit give a far join shorter than a near one, so the far count is made the lower
# one by giving each placement the other's joins.
proc joins_as {map} {
    set columns [crossing_order 0]
    set uses [crossing_uses $columns]
    set ::joinMap $map
    rename order::join_tracks order::join_tracks_real
    proc order::join_tracks {wN wP mode} {
        order::join_tracks_real $wN $wP [string map $::joinMap $mode]
    }
    set code [catch {order::overflow $columns [place::positions $columns $uses] $uses} result]
    rename order::join_tracks {}
    rename order::join_tracks_real order::join_tracks
    if {$code} {
        return -code error $result
    }
    return $result
}

test order.overflow_lower_placement {the hand count is 2 with near joins and 4 with far ones, and keeps 2 whichever placement has the near joins} -body {
    list [joins_as {far near}] [joins_as {near far}] [joins_as {}] [joins_as {near far far near}]
} -result {2 4 2 2}

# Each N width is paired with each P width in steps of 5 nm, from the narrowest that holds a
# contact to the widest of each row
test order.far_never_roomier {no finger width gives the far placement a shorter join or an open channel that the near one lacks} -body {
    set widths [dict create]
    foreach type {n p} {
        for {set step 1} {$step * 0.005 <= [place::get bands $type widest] + 1e-9} {incr step} {
            set w [format %.3f [expr {$step * 0.005}]]
            if {![catch {place::finger_span $type $w far}]} {
                dict lappend widths $type $w
            }
        }
    }
    set shorter {}
    foreach wN [dict get $widths n] {
        foreach wP [dict get $widths p] {
            if {[order::join_tracks $wN $wP far] < [order::join_tracks $wN $wP near]} {
                lappend shorter "$wN $wP"
            }
        }
    }
    set opened {}
    foreach type {n p} {
        foreach w [dict get $widths $type] {
            if {[place::channel_open $type [place::finger_span $type $w far]]
                > [place::channel_open $type [place::finger_span $type $w near]]} {
                lappend opened "$type $w"
            }
        }
    }
    puts "placements: [llength [dict get $widths n]] N and [llength [dict get $widths p]] P widths from [lindex [dict get $widths n] 0] um"
    list $shorter $opened
} -result {{} {}}

test order.overflow_ranks_before_width {an order that overflows ranks below one of equal breaks one site wider} -body {
    list [order::better {1 0 32 10} {1 2 31 10}] [order::better {1 2 31 10} {1 0 32 10}]
} -result {1 0}

# An order that fails is replaced by the next order before any split
test place_route.next_order_before_split {the first placement fails, so the next, the same order placed far, is routed with no split} -body {
    set built [build $nand2 nand2]
    set ordered [dict get $built ordered]
    set first [lindex [dict get $ordered candidates] 0]
    set candidates [list [dict replace $first label first] [dict replace $first label second]]
    set ::calls 0
    rename route::run route::run_plain
    proc route::run {layout ports} {
        if {[incr ::calls] == 1} {
            return [dict create ok 0 passes 1 congested {m,1,4} failed "" routes {}]
        }
        return [route::run_plain $layout $ports]
    }
    set outcome [ocs::place_and_route $candidates [dict get $ordered uses] [dict get $built netlist ports]]
    rename route::run {}
    rename route::run_plain route::run
    lassign $outcome chosen layout result splits
    list [dict get $chosen label] [dict get $layout mode] $splits $::calls [dict get $result ok]
} -result {first far 0 2 1}

# Review: the message of a cell that does not route gives the placements actually tried
test place_route.failure_message {two orders in two placements that never route give a message with the count} -body {
    set built [build $nand2 nand2]
    set ordered [dict get $built ordered]
    set first [lindex [dict get $ordered candidates] 0]
    rename route::run route::run_plain
    proc route::run {layout ports} {
        return [dict create ok 0 passes 3 congested {m,1,4} failed "" routes {}]
    }
    catch {ocs::place_and_route [list $first $first] [dict get $ordered uses] [dict get $built netlist ports]} message
    proc route::run {layout ports} {
        return [dict create ok 0 passes 1 congested {} failed B routes {}]
    }
    catch {ocs::place_and_route [list $first] [dict get $ordered uses] [dict get $built netlist ports]} other
    rename route::run {}
    rename route::run_plain route::run
    list $message $other
} -result {{routing failed in 4 placements unsplit of 2 orders, and last for order 1, far fingers, with 1 split after 3 passes (1 node shared)} {routing failed in 2 placements unsplit of 1 order, and last for order 1, far fingers, with 1 split after 1 pass (net B found no path)}}

# A split adds a site that neither row's diffusion crosses. The NAND2 columns share contacted VDD
# two sites apart, and a split turns that into two end contacts and a free site, four apart.
test place.split_site_is_clear {a split between the two NAND2 columns leaves a site with no diffusion} -body {
    set built [build $nand2 nand2]
    set ordered [dict get $built ordered]
    set columns [dict get $ordered columns]
    set plain [place::layout $columns [dict get $ordered uses]]
    set split [place::layout $columns [dict get $ordered uses] {1}]
    set site [expr {[lindex [dict get $split positions] 1] - 2}]
    set centre [expr {0.48 * ($site + 0.5)}]
    set covered 0
    foreach diffusion [dict get $split diffusions] {
        if {[dict get $diffusion x0] < $centre && [dict get $diffusion x1] > $centre} {
            incr covered
        }
    }
    set poly {}
    foreach k {0 1 2 3 4 5 6 7 8} {
        if {[dict exists $split poly nodes "p,$site,$k"]} {
            lappend poly $k
        }
    }
    list [expr {[dict get $split width] - [dict get $plain width]}] $covered $poly
} -result {2 0 {0 1 2 3 4 5 6 7 8}}

# Bad input of the new stages

test place.far_finger_too_narrow {a 0.25 um finger holds no contact in the far placement} -body {
    place::finger_span n 0.25 far
} -returnCodes error -result {finger width 0.25 um holds no contact}

test route.gate_without_room {a gate whose column has no contactable poly node is refused by name} -body {
    set layout [dict get [build $narrow narrow near] layout]
    dict set layout poly terminals {}
    route::terminals $layout
} -returnCodes error -result {the gate of net A at site 1 has no room for a contact}

test split.none_left {no boundary is split twice, so a placement with every boundary split adds none} -body {
    set built [build $nand2 nand2]
    set layout [dict get $built layout]
    ocs::split_at $layout [dict create congested {m,1,4 m,2,4} failed ""] {1} 16
} -result {}

test split.limit {the split limit stops the count at the limit} -body {
    set layout [dict create positions {1 4 7 10}]
    list [ocs::split_at $layout [dict create congested {m,2,4 m,5,4 m,8,4} failed ""] {} 2] \
        [ocs::split_at $layout [dict create congested {m,2,4 m,5,4 m,8,4} failed ""] {} 3]
} -result {{1 2} {1 2 3}}

finish_tests
