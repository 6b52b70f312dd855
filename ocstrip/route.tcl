# Metal1 and GatPoly router

namespace eval route {
    variable passes 12
    variable cost [dict create metal 2 poly 6 via 6 window 3 shared 40 history 8]
    variable budget 1000000
    variable visits 0
}

# Start the count of grid visits for one cell
proc route::reset {} {
    variable visits
    set visits 0
}

# Build the routing grid for one placement
proc route::build {layout} {
    set width [dict get $layout width]
    set rows [llength [place::get tracks]]
    set gateRow [place::get gateRow]
    set nodes [dict create]
    set fixed [dict create]
    set window [dict create]
    for {set c 0} {$c < $width} {incr c} {
        for {set k 0} {$k < $rows} {incr k} {
            dict set nodes "m,$c,$k" {}
        }
    }

    # poly runs on the gate row between the outer gates
    set sites {}
    foreach poly [dict get $layout polys] {
        lappend sites [dict get $poly site]
    }
    set low [tcl::mathfunc::min {*}$sites]
    set high [tcl::mathfunc::max {*}$sites]
    for {set c $low} {$c <= $high} {incr c} {
        dict set nodes "p,$c" {}
    }
    foreach poly [dict get $layout polys] {
        dict set fixed "p,[dict get $poly site]" [dict get $poly net]
    }
    foreach contact [dict get $layout contacts] {
        foreach k [dict get $contact tracks] {
            dict set window "m,[dict get $contact site],$k" [dict get $contact net]
        }
    }
    return [dict create width $width rows $rows gateRow $gateRow nodes $nodes fixed $fixed window $window]
}

# Neighbours of a node with the cost of the step
proc route::neighbours {grid node} {
    variable cost
    set nodes [dict get $grid nodes]
    set result {}
    set parts [split $node ,]
    if {[lindex $parts 0] eq "m"} {
        lassign $parts layer c k
        foreach {dc dk} {1 0 -1 0 0 1 0 -1} {
            set next "m,[expr {$c + $dc}],[expr {$k + $dk}]"
            if {[dict exists $nodes $next]} {
                lappend result $next [dict get $cost metal]
            }
        }
        if {$k == [dict get $grid gateRow] && [dict exists $nodes "p,$c"]} {
            lappend result "p,$c" [dict get $cost via]
        }
    } else {
        lassign $parts layer c
        foreach dc {1 -1} {
            set next "p,[expr {$c + $dc}]"
            if {[dict exists $nodes $next]} {
                lappend result $next [dict get $cost poly]
            }
        }
        lappend result "m,$c,[dict get $grid gateRow]" [dict get $cost via]
    }
    return $result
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

# Cheapest path from the tree or the sources to a goal; the goal command gives a node's finishing cost
proc route::search {grid state net tree sources goal} {
    variable budget
    variable visits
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
            lassign [{*}$goal $node] finish info
            if {$finish >= 0 && ($best eq "" || $level + $finish < $bestTotal)} {
                set best $node
                set bestTotal [expr {$level + $finish}]
                set bestInfo $info
            }
            foreach {next step} [neighbours $grid $node] {
                set extra [enter_cost $grid $state $net $next]
                if {$extra < 0} {
                    continue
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
    return [list [lreverse $path] $bestInfo]
}

proc route::is_target {targets node} {
    return [list [expr {[dict exists $targets $node] ? 0 : -1}] {}]
}

# Terminals of every net: lists of candidate nodes
proc route::terminals {layout} {
    set terminals [dict create]
    foreach contact [dict get $layout contacts] {
        set candidates {}
        foreach k [dict get $contact tracks] {
            lappend candidates "m,[dict get $contact site],$k"
        }
        dict lappend terminals [dict get $contact net] $candidates
    }
    foreach poly [dict get $layout polys] {
        dict lappend terminals [dict get $poly net] [list "p,[dict get $poly site]"]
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
        set found [search $grid $state $net $tree $sources [list route::is_target $targets]]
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
    }
    if {![llength $tree]} {
        set tree [list [lindex $terminals 0 0]]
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
    return [dict create nodes $tree edges $edges pin $pin]
}

proc route::claim {state net nodes} {
    dict with state {
        foreach node $nodes {
            dict lappend owners $node $net
        }
    }
    return $state
}

proc route::release {state net nodes} {
    dict with state {
        foreach node $nodes {
            if {[dict exists $owners $node]} {
                set kept [lsearch -all -inline -not -exact [dict get $owners $node] $net]
                if {[llength $kept]} {
                    dict set owners $node $kept
                } else {
                    dict unset owners $node
                }
            }
        }
    }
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
    variable cost
    set grid [build $layout]
    set terminals [terminals $layout]
    set signalPorts [lsearch -all -inline -not -regexp $ports {^(VDD|VSS)$}]
    foreach port $signalPorts {
        if {![dict exists $terminals $port]} {
            error "port $port reaches no terminal"
        }
    }
    set nets {}
    dict for {net list} $terminals {
        if {[llength $list] > 1 || $net in $ports} {
            lappend nets [list [span $list] $net]
        }
    }
    set order {}
    foreach item [lsort -index 0 -integer [lsort -index 1 $nets]] {
        lappend order [lindex $item 1]
    }

    set state [dict create owners {} history {} penalty [dict get $cost shared]]
    set routes [dict create]
    for {set pass 1} {$pass <= $passes} {incr pass} {
        foreach net $order {
            if {[dict exists $routes $net]} {
                set state [release $state $net [dict get $routes $net nodes]]
            }
            set result [route_net $grid $state $net [dict get $terminals $net] [expr {$net in $signalPorts}]]
            if {$result eq ""} {
                return [dict create ok 0 passes $pass congested {} failed $net]
            }
            dict set routes $net $result
            set state [claim $state $net [dict get $result nodes]]
        }
        set congested {}
        dict for {node owners} [dict get $state owners] {
            if {[llength $owners] > 1} {
                lappend congested $node
            }
        }
        if {![llength $congested]} {
            return [dict create ok 1 passes $pass routes $routes grid $grid]
        }
        dict with state {
            foreach node $congested {
                dict incr history $node [dict get $cost history]
            }
            set penalty [expr {$penalty * 2}]
        }
    }
    return [dict create ok 0 passes $passes congested $congested failed "" routes $routes]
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
