# Rail channel, poly wire and pin tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc layout_of {text cell columnsScript {mode near}} {
    set netlist [read_text $text $cell]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    set uses [order::net_uses $fingers [dict get $netlist ports]]
    set columns [lindex [order::orient [uplevel 1 [list apply [list fingers $columnsScript] $fingers]]] 1]
    return [list [place::layout $columns $uses {} $mode] $uses [dict get $netlist ports]]
}

# Heights of the low channel from the rule table: the substrate tie ends at 0.15 um, so a wire
# keeps Gat_d (0.07) with its centre at 0.15 + 0.07 + 0.065 = 0.285 um, and a gate of another net
# is passed when its finger starts at least 0.065 + Gat_b + Gat_c = 0.425 um above that, at 0.71.
# The well tie starts at 3.63 um, so the high channel lies at 3.63 - 0.07 - 0.065 = 3.495 um.
test channel.heights {the channels lie at 0.285 and 3.495 um and pass fingers 0.425 um away} -body {
    list [format %.3f [place::get channels low]] [format %.3f [place::get channels high]] \
        [format %.3f [place::get channels clear]]
} -result {0.285 3.495 0.425}

# A near N finger ends at 1.44 um, so one of 0.73 um starts at 0.71 and one of 0.74 at 0.70 (L1)
test channel.near_073_open {a near N finger of 0.73 um leaves the low channel open} -body {
    set span [place::finger_span n 0.73 near]
    list [format %.2f [lindex $span 0]] [place::channel_open n $span]
} -result {0.71 1}

test channel.near_074_closed {a near N finger of 0.74 um closes the low channel} -body {
    set span [place::finger_span n 0.74 near]
    list [format %.2f [lindex $span 0]] [place::channel_open n $span]
} -result {0.70 0}

# Three inverters whose middle one has the given N and P widths; the outer two share input A, and
# their fingers are narrow, so both channels reach both of A's gates
proc three {nMiddle {pMiddle 0.64}} {
    return "* three inverters
.subckt three A B Y1 Y2 Y3 VDD VSS
MP1 Y1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN1 Y1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP2 Y2 B VDD VDD sg13_lv_pmos w=${pMiddle}u l=0.13u
MN2 Y2 B VSS VSS sg13_lv_nmos w=${nMiddle}u l=0.13u
MP3 Y3 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN3 Y3 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
"
}

# Keep the netlist's pairing, with inverter 2 between the two of input A (pair puts each gate
# net's columns together)
set inOrder {
    set columns [order::pair $fingers]
    list [lindex $columns 0] [lindex $columns 2] [lindex $columns 1]
}

test channel.grid_073 {under a 0.73 um middle finger the low channel node is free, and a terminal of that gate} -body {
    lassign [layout_of [three 0.73] three $inOrder] layout
    set site [lindex [dict get $layout positions] 1]
    set node "p,$site,-1"
    list [dict get $layout poly nodes $node] [expr {$node in [dict get $layout poly terminals $site]}]
} -result {{} 1}

test channel.grid_074 {under a 0.74 um middle finger the low channel node belongs to that gate} -body {
    lassign [layout_of [three 0.74] three $inOrder] layout
    set site [lindex [dict get $layout positions] 1]
    dict get $layout poly nodes "p,$site,-1"
} -result B

test channel.not_contactable {channel nodes take no contact} -body {
    lassign [layout_of [three 0.73] three $inOrder] layout
    set contacts 0
    dict for {node owner} [dict get $layout poly nodes] {
        set k [lindex [split $node ,] 2]
        if {($k < 0 || $k > 8) && [dict exists $layout poly contactable $node]} {
            incr contacts
        }
    }
    set contacts
} -result 0

# Route net A alone with every Metal1 node of the middle gate's site barred, so that A's two gates
# can join only past the middle gate in poly; its P finger of 1.12 um closes the high channel
proc route_a_alone {layout} {
    set grid [route::build $layout]
    set site [lindex [dict get $layout positions] 1]
    for {set k 0} {$k < [dict get $grid rows]} {incr k} {
        dict set grid fixed "m,$site,$k" " none"
    }
    set terminals [dict get [route::terminals $layout] A]
    set state [dict create owners {} shades {} history {} penalty 4]
    route::reset
    set result [route::route_net $grid $state A $terminals 0]
    if {$result eq ""} {
        return "no path"
    }
    return [lsort -unique [lmap node [dict get $result nodes] {expr {[string match "p,*,-1" $node] ? "channel" : [continue]}}]]
}

test channel.only_way {a net whose gates sit on both sides of a barred site joins through the low channel} -body {
    lassign [layout_of [three 0.73 1.12] three $inOrder] layout
    route_a_alone $layout
} -result channel

test channel.closed_no_way {with the middle N finger at 0.74 um the same net finds no path} -body {
    lassign [layout_of [three 0.74 1.12] three $inOrder] layout
    route_a_alone $layout
} -result {no path}

test channel.gate_keeps_free_node {a gate's route leaves the free channel node under it to other nets} -body {
    lassign [layout_of [three 0.73 1.12] three $inOrder] layout
    set grid [route::build $layout]
    set site [lindex [dict get $layout positions] 1]
    set state [dict create owners {} shades {} history {} penalty 4]
    set result [route::route_net $grid $state B [dict get [route::terminals $layout] B] 0]
    list [expr {"p,$site,-1" in [concat {*}[dict get [route::terminals $layout] B]]}] [expr {"p,$site,-1" in [dict get $result nodes]}]
} -result {1 0}

# The channel wire at 0.285 um and a wire on track 0 at 0.52 um are 0.105 um apart, under Gat_b, so
# a net drawn in the channel shades the track 0 node above it
test channel.partner_shadow {net A drawn in the channel under B's gate shades B's track 0 node above it} -body {
    lassign [layout_of [three 0.73 1.12] three $inOrder] layout
    set grid [route::build $layout]
    set site [lindex [dict get $layout positions] 1]
    for {set k 0} {$k < [dict get $grid rows]} {incr k} {
        dict set grid fixed "m,$site,$k" " none"
    }
    set state [dict create owners {} shades {} history {} penalty 4]
    set result [route::route_net $grid $state A [dict get [route::terminals $layout] A] 0]
    list [dict get $grid partners "p,$site,-1"] [expr {"p,$site,-1" in [dict get $result nodes]}] \
        [expr {"p,$site,0" in [dict get $result shadows]}]
} -result {p,3,0 1 1}

# With the Metal1 of B's column barred, A's cheapest way past it runs in the low channel, five poly
# steps of 6 for 30. Another net's node on track 0 above the channel node under B adds the penalty
# of 4 there. With track 4 of the column left open at a history cost of 10, a Metal1 path costs
# 6 + 5 x 2 + 6 + 10 = 32, between the two.
proc route_a_past {owners open} {
    lassign [layout_of [three 0.73 1.12] three $::inOrder] layout
    set grid [route::build $layout]
    set site [lindex [dict get $layout positions] 1]
    set history {}
    for {set k 0} {$k < [dict get $grid rows]} {incr k} {
        if {$k == $open} {
            dict set history "m,$site,$k" 10
        } else {
            dict set grid fixed "m,$site,$k" " none"
        }
    }
    lassign [dict get [route::terminals $layout] A] from to
    set targets [dict create]
    foreach node $to {
        dict set targets $node 1
    }
    set state [dict create owners $owners shades {} history $history penalty 4]
    route::reset
    lassign [route::search $grid $state A {} $from [list targets $targets]] path info total
    return [list $total [expr {"p,$site,-1" in $path ? "channel" : "metal"}]]
}

test channel.partner_owned {a channel node whose track 0 partner another net owns costs the penalty, and A leaves the channel for a Metal1 path of 32} -body {
    list [route_a_past {} none] [route_a_past {p,3,0 B} none] [route_a_past {} 4] [route_a_past {p,3,0 B} 4]
} -result {{30 channel} {34 channel} {30 channel} {32 metal}}

# Crossing count: the three inverters sit at sites 1, 3 and 6 of an 8-site row (the first two share
# VSS at a contact). A channel counts at a boundary where its open run holds a gate on both sides.
# With a full-band N finger (0.96 um) in the middle, the low channel is closed at site 3, and the
# runs on either side hold one gate each, so it counts nowhere; the high channel, open at every
# site, counts at boundaries 1|2 to 5|6, between the first gate and the last.
test channel.count_middle_closed {a full-band N finger in the middle of the row closes the low channel there} -body {
    lassign [layout_of [three 0.96] three $inOrder] layout uses
    set columns [dict get $layout columns]
    set positions [dict get $layout positions]
    list $positions [order::rail_channels $columns $positions [place::width $positions] near]
} -result {{1 3 6} {0 1 1 1 1 1 0 0}}

test channel.count_open {with a 0.73 um middle finger both channels count from the first gate to the last} -body {
    lassign [layout_of [three 0.73] three $inOrder] layout uses
    set columns [dict get $layout columns]
    set positions [dict get $layout positions]
    order::rail_channels $columns $positions [place::width $positions] near
} -result {0 2 2 2 2 2 0 0}

# Poly spacing: Gat_b is 0.18 um, and the grid step 0.005 um
test poly.spaced_at_gat_b {two poly boxes 0.18 um apart are spaced, and 0.175 um apart are not} -body {
    set pad {0 0 0.30 0.30}
    list [place::poly_spaced $pad {0.48 0.1 0.61 0.2}] [place::poly_spaced $pad {0.475 0.1 0.605 0.2}]
} -result {1 0}

# A wire of 0.13 um between two pads on the sites either side of it: each pad reaches 0.15 um
# from its site centre, so the wire at the middle site keeps 0.48 - 0.15 - 0.065 = 0.265 um
test poly.wire_between_pads {a wire at a site between two pads keeps Gat_b from both} -body {
    set left {0.09 0.37 0.39 0.67}
    set right {1.05 0.37 1.35 0.67}
    set wire {0.655 0.2 0.785 1.0}
    list [place::poly_spaced $left $wire] [place::poly_spaced $right $wire]
} -result {1 1}

test poly.wire_only_node {a node where a pad does not fit but a wire does is made, and takes no contact} -body {
    lassign [layout_of [three 0.73] three $inOrder] layout
    set wireOnly 0
    dict for {node owner} [dict get $layout poly nodes] {
        set k [lindex [split $node ,] 2]
        if {$k >= 0 && $k <= 8 && ![dict exists $layout poly contactable $node]} {
            incr wireOnly
        }
    }
    expr {$wireOnly > 0}
} -result 1

test route.vias_at_contactable {the router joins Metal1 to poly only at contactable nodes} -body {
    lassign [layout_of [three 0.73] three $inOrder] layout
    set grid [route::build $layout]
    set wrong 0
    set vias 0
    dict for {node owner} [dict get $layout poly nodes] {
        foreach {next cost} [dict get $grid adjacent $node] {
            if {[string index $next 0] eq "m"} {
                incr vias
                if {![dict exists $layout poly contactable $node]} {
                    incr wrong
                }
            }
        }
    }
    list [expr {$vias > 0}] $wrong
} -result {1 0}

# The drawing carries a gate's poly to a node of its column only where that node is one of the
# gate's terminals, so a net that passes through a rail channel node under its own gate, where
# poly down to the gate would cross diffusion, gets no stub there
test draw.stub_only_at_terminals {a channel node of a gate column gets a stub while it is a terminal of the gate, and none once it is not} -body {
    lassign [layout_of [three 0.73] three $inOrder] layout
    set site [lindex [dict get $layout positions] 1]
    set node "p,$site,-1"
    set withStub [llength [draw::gate_stub $layout $node B]]
    dict set layout poly terminals $site [lsearch -all -inline -not -exact [dict get $layout poly terminals $site] $node]
    list $withStub [llength [draw::gate_stub $layout $node B]]
} -result {1 0}

# Pins: each signal pin's block takes two tracks at two neighbouring sites along its net, of which
# the net's own wire holds one at each site, so it takes one more track at each, and none at a site
# where the net's join already holds them. In the hand count of five inputs across a joined output
# (review R14) the boundaries 14|15 and 15|16 carry 5 nets against 4 free tracks, an overflow of 2.
# A pin on the output Y, whose only terminals are its join at site 15, goes to 14|15 (both
# boundaries leave 4, the first is taken) and takes one track at site 14 only, which leaves 6 there,
# so the overflow stays 2.
proc crossing_count {pins} {
    set columns [crossing_order 0]
    set uses [crossing_uses $columns]
    dict set uses " pins" $pins
    order::overflow $columns [place::positions $columns $uses] $uses
}

test pins.on_own_join {a pin on the joined output takes no track at its join, and the overflow stays 2} -body {
    list [crossing_count {}] [crossing_count Y]
} -result {2 2}

# Free tracks 9 9 5 9 9 at sites 0 to 4, and five nets crossing boundary 1|2, which leaves
# min(9, 5) = 5: full, with no overflow. A pin of a net whose only terminals are at site 2 may sit
# at 1|2 or 2|3, each leaving 5, so it takes 1|2, one track at each site, and the boundary then
# leaves min(8, 4) = 4 for its 5 nets, an overflow of 1.
proc room {free s} {
    expr {min([lindex $free $s], [lindex $free [expr {$s + 1}]])}
}

test pins.exceed {a pin block at a full boundary takes a track at each of its sites, and the crossings then exceed the room by 1} -body {
    set before {9 9 5 9 9}
    set after [order::pin_blocks $before [dict create X {2 2}] [dict create " pins" X] 5]
    list $after [expr {5 - [room $before 1]}] [expr {5 - [room $after 1]}]
} -result {{9 8 4 9 9} 0 1}

test pins.roomiest {a pin goes to the boundary of its net with the most room, the first of equals, and takes nothing at its join} -body {
    list [order::pin_blocks {9 9 5 9 9} [dict create X {0 4}] [dict create " pins" X] 5] \
        [order::pin_blocks {9 9 5 9 9} [dict create X {2 2}] [dict create " pins" X] 5 [dict create X 2]] \
        [order::pin_blocks {9 9 5 9 9} [dict create X {2 2}] [dict create] 5]
} -result {{8 8 5 9 9} {9 8 5 9 9} {9 9 5 9 9}}

# A net over sites 0 to 4 has boundaries 0|1 to 3|4. Free tracks 6 7 9 9 8 leave rooms 6 7 9 8,
# the most in the middle, and 5 6 7 8 9 leave 5 6 7 8, the most at the end. Each mirror has its
# most at the mirrored boundary.
proc pin_at {free} {
    order::pin_blocks $free [dict create X {0 4}] [dict create " pins" X] 5
}

test pins.roomiest_middle {a pin goes to the one roomiest boundary in the middle of its net, and in the mirror to the mirrored one} -body {
    list [pin_at {6 7 9 9 8}] [pin_at {8 9 9 7 6}]
} -result {{6 7 8 8 8} {8 8 8 7 6}}

test pins.roomiest_end {a pin goes to the roomiest boundary at the right end of its net, and in the mirror at the left end} -body {
    list [pin_at {5 6 7 8 9}] [pin_at {9 8 7 6 5}]
} -result {{5 6 7 7 8} {8 7 7 6 5}}

test pins.listed {the signal ports, not the supplies, are listed as pins} -body {
    set netlist [read_text $nand2 nand2]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    dict get [order::net_uses $fingers [dict get $netlist ports]] " pins"
} -result {A B Y}

finish_tests
