# Metal1 and GatPoly router

namespace eval route {
    variable passes 30
    variable most 60
    variable stall 10
    variable cost [dict create metal 2 poly 6 via 6 window 3 shared 4 history 20 growth 1.1]
    variable least 2000000
    variable most_visits 16000000
    variable budget 2000000
    variable visits 0
}

# Grid visits for a cell: the least count up to 30 fingers, and above that a count that grows with
# the cube of the fingers up to a ceiling, since the grid, the number of nets and the split passes
# all grow with them
proc route::scale {fingers} {
    variable least
    variable most_visits
    variable budget
    set budget [expr {min($most_visits, max($least, $least * $fingers * $fingers * $fingers / 27000))}]
    return $budget
}

# Start the count of grid visits for one cell
proc route::reset {} {
    variable visits
    set visits 0
}

# Build the routing grid for one placement: Metal1 on every site and track, poly where it fits
proc route::build {layout} {
    variable cost
    set width [dict get $layout width]
    set rows [llength [place::get tracks]]
    set poly [dict get $layout poly]
    set adjacent [dict create]
    set fixed [dict create]
    set window [dict create]
    set shadows [dict create]

    # Metal1 steps
    for {set c 0} {$c < $width} {incr c} {
        for {set k 0} {$k < $rows} {incr k} {
            set links {}
            foreach {dc dk} {1 0 -1 0 0 1 0 -1} {
                set c1 [expr {$c + $dc}]
                set k1 [expr {$k + $dk}]
                if {$c1 >= 0 && $c1 < $width && $k1 >= 0 && $k1 < $rows} {
                    lappend links "m,$c1,$k1" [dict get $cost metal]
                }
            }
            dict set adjacent "m,$c,$k" $links
        }
    }

    # poly nodes, their contacts to Metal1 and the wires between them
    dict for {node owner} [dict get $poly nodes] {
        lassign [split $node ,] layer c k
        if {![dict exists $adjacent $node]} {
            dict set adjacent $node {}
        }
        if {[dict exists $poly contactable $node]} {
            dict lappend adjacent $node "m,$c,$k" [dict get $cost via]
            dict lappend adjacent "m,$c,$k" $node [dict get $cost via]
        }
        if {$owner ne ""} {
            dict set fixed $node $owner
        }
        # a split column's two contacts are placed clear of each other
        set near {}
        if {![dict exists $poly pads $node]} {
            foreach dk {1 -1} {
                set other "p,$c,[expr {$k + $dk}]"
                if {[dict exists $poly nodes $other]} {
                    lappend near $other
                }
            }
        }
        dict set shadows $node $near
    }
    # Metal1 beside a split column's contact: only the contact's net, or none where both reach
    dict for {node owner} [dict get $poly blocked] {
        dict set fixed $node [expr {$owner eq "" ? " none" : $owner}]
    }
    foreach edge [dict get $poly edges] {
        lassign $edge from to
        dict lappend adjacent $from $to [dict get $cost poly]
        dict lappend adjacent $to $from [dict get $cost poly]
    }
    foreach contact [dict get $layout contacts] {
        foreach k [dict get $contact tracks] {
            dict set window "m,[dict get $contact site],$k" [dict get $contact net]
        }
    }
    # a rail channel node and the node of the next track in its column lie 0.235 um apart or less,
    # closer than Gat_b, so a net's poly at one keeps other nets' poly off the other
    set partners [dict create]
    for {set c 0} {$c < $width} {incr c} {
        foreach {channel track} [list -1 0 $rows [expr {$rows - 1}]] {
            if {[dict exists $poly nodes "p,$c,$channel"] && [dict exists $poly nodes "p,$c,$track"]} {
                dict set partners "p,$c,$channel" "p,$c,$track"
                dict set partners "p,$c,$track" "p,$c,$channel"
            }
        }
    }
    return [dict create width $width rows $rows adjacent $adjacent fixed $fixed window $window \
        shadows $shadows partners $partners]
}

# Poly nodes that a contact's pad at this node keeps from other nets, because a pad on the next
# track of the same column breaks Gat_b
proc route::via_shadow {grid from to} {
    set poly [expr {[string index $from 0] eq "p" ? $from : $to}]
    return [dict get $grid shadows $poly]
}

# Cost of entering a node for a net, or -1 where it is barred
proc route::enter_cost {grid state net node} {
    variable cost
    set fixed [dict get $grid fixed]
    if {[dict exists $fixed $node] && [dict get $fixed $node] ne $net} {
        return -1
    }
    set extra 0
    set owners [dict get $state owners]
    if {[dict exists $owners $node]} {
        foreach owner [dict get $owners $node] {
            if {$owner ne $net} {
                incr extra [dict get $state penalty]
            }
        }
    }
    set shades [dict get $state shades]
    if {[dict exists $shades $node]} {
        foreach owner [dict get $shades $node] {
            if {$owner ne $net} {
                incr extra [dict get $state penalty]
            }
        }
    }
    set window [dict get $grid window]
    if {[dict exists $window $node] && [dict get $window $node] ne $net} {
        incr extra [dict get $cost window]
    }
    set history [dict get $state history]
    if {[dict exists $history $node]} {
        incr extra [dict get $history $node]
    }
    return $extra
}

# Cheapest path from the tree or the sources to a goal
# The goal is either a dict of target nodes, reached at no extra cost, or a command that gives a
# node's finishing cost.
# The costs of enter_cost are read inline here, because this loop takes most of the run time.
proc route::search {grid state net tree sources goal} {
    variable budget
    variable visits
    variable cost
    set adjacent [dict get $grid adjacent]
    set shadows [dict get $grid shadows]
    set partners [dict get $grid partners]
    set fixed [dict get $grid fixed]
    set window [dict get $grid window]
    set owners [dict get $state owners]
    set shades [dict get $state shades]
    set history [dict get $state history]
    set penalty [dict get $state penalty]
    set windowCost [dict get $cost window]
    set targets ""
    if {[lindex $goal 0] eq "targets"} {
        set targets [lindex $goal 1]
    }
    set distance [dict create]
    set from [dict create]
    set buckets [dict create]
    foreach source $sources {
        set extra [enter_cost $grid $state $net $source]
        if {$extra >= 0 && ![dict exists $distance $source]} {
            dict set distance $source $extra
            dict lappend buckets $extra $source
        }
    }
    foreach source $tree {
        dict set distance $source 0
        dict lappend buckets 0 $source
    }
    set done [dict create]
    set best ""
    set bestTotal 0
    set bestInfo ""
    while {[dict size $buckets]} {
        set level [tcl::mathfunc::min {*}[dict keys $buckets]]
        if {$best ne "" && $level >= $bestTotal} {
            break
        }
        set queue [dict get $buckets $level]
        dict unset buckets $level
        foreach node $queue {
            if {[dict exists $done $node] || [dict get $distance $node] != $level} {
                continue
            }
            dict set done $node 1
            if {[incr visits] > $budget} {
                error "routing stopped at the limit of $budget grid visits"
            }
            if {$targets ne ""} {
                if {[dict exists $targets $node]} {
                    set best $node
                    set bestTotal $level
                    break
                }
            } else {
                lassign [{*}$goal $node] finish info
                if {$finish >= 0 && ($best eq "" || $level + $finish < $bestTotal)} {
                    set best $node
                    set bestTotal [expr {$level + $finish}]
                    set bestInfo $info
                }
            }
            set layer [string index $node 0]
            foreach {next step} [dict get $adjacent $node] {
                set entered [list $next]
                if {[string index $next 0] ne $layer} {
                    lappend entered {*}[dict get $shadows [expr {$layer eq "p" ? $node : $next}]]
                }
                # a node drawn here clashes with other nets' nodes and shadows there, and a
                # shadow cast here only with other nets' drawn nodes
                set extra 0
                set drawn 1
                foreach member $entered {
                    if {[dict exists $fixed $member] && [dict get $fixed $member] ne $net} {
                        set extra -1
                        break
                    }
                    if {[dict exists $owners $member]} {
                        foreach owner [dict get $owners $member] {
                            if {$owner ne $net} {
                                incr extra $penalty
                            }
                        }
                    }
                    if {$drawn && [dict exists $shades $member]} {
                        foreach owner [dict get $shades $member] {
                            if {$owner ne $net} {
                                incr extra $penalty
                            }
                        }
                    }
                    if {[dict exists $window $member] && [dict get $window $member] ne $net} {
                        incr extra $windowCost
                    }
                    if {[dict exists $history $member]} {
                        incr extra [dict get $history $member]
                    }
                    set drawn 0
                }
                if {$extra < 0} {
                    continue
                }
                if {[dict exists $partners $next] && [dict exists $owners [dict get $partners $next]]} {
                    foreach owner [dict get $owners [dict get $partners $next]] {
                        if {$owner ne $net} {
                            incr extra $penalty
                        }
                    }
                }
                set total [expr {$level + $step + $extra}]
                if {![dict exists $distance $next] || $total < [dict get $distance $next]} {
                    dict set distance $next $total
                    dict set from $next $node
                    dict lappend buckets $total $next
                }
            }
        }
    }
    if {$best eq ""} {
        return {}
    }
    set node $best
    set path [list $node]
    while {[dict exists $from $node]} {
        set node [dict get $from $node]
        lappend path $node
    }
    return [list [lreverse $path] $bestInfo $bestTotal]
}


# Terminals of every net: lists of candidate nodes
# Every contactable node of a gate column is a candidate, since the gate's own poly joins them.
proc route::terminals {layout} {
    set terminals [dict create]
    foreach contact [dict get $layout contacts] {
        set candidates {}
        foreach k [dict get $contact tracks] {
            lappend candidates "m,[dict get $contact site],$k"
        }
        dict lappend terminals [dict get $contact net] $candidates
    }
    set gates [dict get $layout poly terminals]
    foreach poly [dict get $layout polys] {
        set key [dict get $poly key]
        if {![dict exists $gates $key]} {
            error "the gate of net [dict get $poly net] at site [dict get $poly site] has no room for a contact"
        }
        dict lappend terminals [dict get $poly net] [dict get $gates $key]
    }
    return $terminals
}

# Supply rail nodes: the track next to each rail
proc route::rail_nodes {grid net} {
    set row [expr {$net eq "VSS" ? 0 : [dict get $grid rows] - 1}]
    set result {}
    for {set c 0} {$c < [dict get $grid width]} {incr c} {
        lappend result "m,$c,$row"
    }
    return $result
}

# Pin blocks: two columns by two tracks on a Metal2 pin line
proc route::blocks_at {grid node} {
    lassign [split $node ,] layer c k
    if {$layer ne "m"} {
        return {}
    }
    set result {}
    foreach dc {0 -1} {
        foreach dk {0 -1} {
            set c0 [expr {$c + $dc}]
            set k0 [expr {$k + $dk}]
            if {$c0 < 0 || $c0 + 1 >= [dict get $grid width] || $k0 < 0 || $k0 + 1 >= [dict get $grid rows]} {
                continue
            }
            lappend result [list $c0 $k0]
        }
    }
    return $result
}

proc route::block_nodes {block} {
    lassign $block c k
    set c1 [expr {$c + 1}]
    set k1 [expr {$k + 1}]
    return [list "m,$c,$k" "m,$c1,$k" "m,$c,$k1" "m,$c1,$k1"]
}

# Cheapest pin block that holds a node
proc route::pin_goal {grid state net tree node} {
    set best -1
    set bestBlock ""
    foreach block [blocks_at $grid $node] {
        set total 0
        foreach member [block_nodes $block] {
            set extra [enter_cost $grid $state $net $member]
            if {$extra < 0} {
                set total -1
                break
            }
            incr total [expr {$extra + ($member in $tree || $member eq $node ? 0 : 1)}]
        }
        if {$total >= 0 && ($best < 0 || $total < $best)} {
            set best $total
            set bestBlock $block
        }
    }
    return [list $best $bestBlock]
}

# Route one net into a tree of nodes and edges
proc route::route_net {grid state net terminals isPort} {
    set tree {}
    set edges {}
    set pending $terminals
    set sources {}
    if {$net in {VDD VSS}} {
        set sources [rail_nodes $grid $net]
    } else {
        set first [lindex $pending 0]
        set pending [lrange $pending 1 end]
        set sources $first
    }
    while {[llength $pending]} {
        # drop terminals the tree already reaches
        set left {}
        foreach terminal $pending {
            set reached 0
            foreach candidate $terminal {
                if {$candidate in $tree} {
                    set reached 1
                    break
                }
            }
            if {!$reached} {
                lappend left $terminal
            }
        }
        set pending $left
        if {![llength $pending]} {
            break
        }
        set targets [dict create]
        foreach terminal $pending {
            foreach candidate $terminal {
                dict set targets $candidate 1
            }
        }
        set found [search $grid $state $net $tree $sources [list targets $targets]]
        if {![llength $found]} {
            return ""
        }
        set path [lindex $found 0]
        foreach node $path {
            if {$node ni $tree} {
                lappend tree $node
            }
        }
        for {set i 1} {$i < [llength $path]} {incr i} {
            lappend edges [list [lindex $path [expr {$i - 1}]] [lindex $path $i]]
        }
        if {$net ni {VDD VSS}} {
            set sources {}
        }
        set tree [join_gates $grid $net $tree $terminals]
    }
    if {![llength $tree]} {
        set tree [join_gates $grid $net [list [lindex $terminals 0 0]] $terminals]
    }
    set pin ""
    if {$isPort} {
        set found [search $grid $state $net $tree {} [list route::pin_goal $grid $state $net $tree]]
        if {![llength $found]} {
            return ""
        }
        lassign $found path pin
        foreach node $path {
            if {$node ni $tree} {
                lappend tree $node
            }
        }
        for {set i 1} {$i < [llength $path]} {incr i} {
            lappend edges [list [lindex $path [expr {$i - 1}]] [lindex $path $i]]
        }
        foreach member [block_nodes $pin] {
            if {$member ni $tree} {
                lappend tree $member
            }
        }
    }
    set shadows {}
    foreach edge $edges {
        lassign $edge from to
        if {[string index $from 0] ne [string index $to 0]} {
            foreach shadow [via_shadow $grid $from $to] {
                if {$shadow ni $tree && $shadow ni $shadows} {
                    lappend shadows $shadow
                }
            }
        }
    }
    # only drawn poly casts this shadow, not a gate's nodes that the gate joins without a wire
    set partners [dict get $grid partners]
    foreach node [lsort -unique [concat {*}$edges]] {
        if {[dict exists $partners $node]} {
            set partner [dict get $partners $node]
            if {$partner ni $tree && $partner ni $shadows} {
                lappend shadows $partner
            }
        }
    }
    return [dict create nodes $tree edges $edges pin $pin shadows $shadows]
}

# Add every poly node of a gate column that the tree reaches, since the gate joins them
# Only the nodes fixed to the net join it: a rail channel node of the gate's column stays free for
# other nets until the route runs through it, where the drawing carries the gate's poly to it.
proc route::join_gates {grid net tree terminals} {
    set fixed [dict get $grid fixed]
    foreach terminal $terminals {
        if {[string index [lindex $terminal 0] 0] ne "p"} {
            continue
        }
        foreach candidate $terminal {
            if {$candidate in $tree} {
                foreach other $terminal {
                    if {$other ni $tree && [dict exists $fixed $other] && [dict get $fixed $other] eq $net} {
                        lappend tree $other
                    }
                }
                break
            }
        }
    }
    return $tree
}

proc route::claim {state net nodes {key owners}} {
    set table [dict get $state $key]
    foreach node $nodes {
        dict lappend table $node $net
    }
    dict set state $key $table
    return $state
}

proc route::release {state net nodes {key owners}} {
    set table [dict get $state $key]
    foreach node $nodes {
        if {[dict exists $table $node]} {
            set kept [lsearch -all -inline -not -exact [dict get $table $node] $net]
            if {[llength $kept]} {
                dict set table $node $kept
            } else {
                dict unset table $node
            }
        }
    }
    dict set state $key $table
    return $state
}

# Column span of a net's terminals
proc route::span {terminals} {
    set columns {}
    foreach terminal $terminals {
        foreach candidate $terminal {
            lappend columns [lindex [split $candidate ,] 1]
        }
    }
    return [expr {[tcl::mathfunc::max {*}$columns] - [tcl::mathfunc::min {*}$columns]}]
}

# Negotiated routing of all nets; returns routes or the congested nodes
proc route::run {layout ports} {
    variable passes
    variable most
    variable stall
    variable cost
    set grid [build $layout]
    set terminals [terminals $layout]
    set signalPorts [lsearch -all -inline -not -regexp $ports {^(VDD|VSS)$}]
    foreach port $signalPorts {
        if {![dict exists $terminals $port]} {
            error "port $port reaches no terminal"
        }
    }
    # supplies first, since each of their stubs has one place; then the shortest nets
    set nets {}
    dict for {net list} $terminals {
        if {$net in {VDD VSS}} {
            lappend nets [list -1 $net]
        } elseif {[llength $list] > 1 || $net in $ports} {
            lappend nets [list [span $list] $net]
        }
    }
    set order {}
    foreach item [lsort -index 0 -integer [lsort -index 1 $nets]] {
        lappend order [lindex $item 1]
    }

    set state [dict create owners {} shades {} history {} penalty [dict get $cost shared]]
    set routes [dict create]
    set fewest ""
    set since 0
    # past its passes a placement goes on while each pass brings its fewest shared nodes yet
    for {set pass 1} {$pass <= $passes || ($since == 0 && $pass <= $most)} {incr pass} {
        foreach net $order {
            if {[dict exists $routes $net]} {
                set state [release $state $net [dict get $routes $net nodes]]
                set state [release $state $net [dict get $routes $net shadows] shades]
            }
            set result [route_net $grid $state $net [dict get $terminals $net] [expr {$net in $signalPorts}]]
            if {$result eq ""} {
                return [dict create ok 0 passes $pass congested {} failed $net]
            }
            dict set routes $net $result
            set state [claim $state $net [dict get $result nodes]]
            set state [claim $state $net [dict get $result shadows] shades]
        }
        set congested {}
        set shades [dict get $state shades]
        dict for {node owners} [dict get $state owners] {
            set clash [expr {[llength $owners] > 1}]
            if {!$clash && [dict exists $shades $node]} {
                foreach owner [dict get $shades $node] {
                    if {$owner ni $owners} {
                        set clash 1
                    }
                }
            }
            if {$clash} {
                lappend congested $node
            }
        }
        if {![llength $congested]} {
            return [dict create ok 1 passes $pass routes $routes grid $grid]
        }

        # give up on a placement whose congestion has stopped falling
        if {$fewest eq "" || [llength $congested] < $fewest} {
            set fewest [llength $congested]
            set since 0
        } elseif {[incr since] >= $stall} {
            return [dict create ok 0 passes $pass congested $congested failed "" routes $routes]
        }
        dict with state {
            foreach node $congested {
                dict incr history $node [dict get $cost history]
            }
            set penalty [expr {int(ceil($penalty * [dict get $cost growth]))}]
        }

        # route the nets that met congestion first in the next pass
        set first {}
        foreach node $congested {
            foreach owner [dict get $state owners $node] {
                if {$owner ni $first} {
                    lappend first $owner
                }
            }
        }
        set rest {}
        foreach net $order {
            if {$net ni $first} {
                lappend rest $net
            }
        }
        set order [concat [lsort $first] $rest]
    }
    return [dict create ok 0 passes [expr {$pass - 1}] congested $congested failed "" routes $routes]
}

# Add contacts on free window tracks next to a routed one
proc route::fill_contacts {result layout} {
    set routes [dict get $result routes]
    set used [dict create]
    dict for {net route} $routes {
        foreach node [dict get $route nodes] {
            dict set used $node $net
        }
    }
    foreach contact [dict get $layout contacts] {
        set net [dict get $contact net]
        if {![dict exists $routes $net]} {
            continue
        }
        set site [dict get $contact site]
        set changed 1
        while {$changed} {
            set changed 0
            foreach k [dict get $contact tracks] {
                set node "m,$site,$k"
                if {[dict exists $used $node]} {
                    continue
                }
                foreach dk {1 -1} {
                    set other "m,$site,[expr {$k + $dk}]"
                    if {[dict exists $used $other] && [dict get $used $other] eq $net
                        && [expr {$k + $dk}] in [dict get $contact tracks]} {
                        dict set used $node $net
                        dict with routes $net {
                            lappend nodes $node
                            lappend edges [list $other $node]
                        }
                        set changed 1
                        break
                    }
                }
            }
        }
    }
    dict set result routes $routes
    return $result
}
