# Pairing and ordering

namespace eval order {
    # whether an improvement run pairs fingers anew, and may join fingers of different gates
    # into a split column
    variable splitting 1
    variable seed 4242
    variable tries 48
    variable sweeps 24
    variable keep 8
    variable budget 300000
}

# Pair P and N fingers that share a gate net
proc order::pair {fingers} {
    set byGate [dict create]
    foreach finger $fingers {
        dict lappend byGate "[dict get $finger g] [dict get $finger type]" $finger
    }
    set columns {}
    set gates {}
    foreach finger $fingers {
        set gate [dict get $finger g]
        if {$gate ni $gates} {
            lappend gates $gate
        }
    }
    foreach gate $gates {
        set pList [expr {[dict exists $byGate "$gate p"] ? [dict get $byGate "$gate p"] : {}}]
        set nList [expr {[dict exists $byGate "$gate n"] ? [dict get $byGate "$gate n"] : {}}]
        set count [expr {max([llength $pList], [llength $nList])}]
        for {set index 0} {$index < $count} {incr index} {
            lappend columns [dict create gate $gate p [lindex $pList $index] n [lindex $nList $index]]
        }
    }
    return $columns
}

# A column of a P and an N finger, either of them empty, or "" where the two cannot share one
# Fingers of different gate nets make a split column when their widths fit one (R13); its
# fingers carry the mark, since their neighbours keep a site away.
proc order::make_column {p n} {
    variable splitting
    foreach name {p n} {
        if {[set $name] ne ""} {
            set $name [dict remove [set $name] split]
        }
    }
    if {$p eq "" && $n eq ""} {
        return ""
    }
    if {$p eq ""} {
        return [dict create gate [dict get $n g] p "" n $n]
    }
    if {$n eq "" || [dict get $p g] eq [dict get $n g]} {
        return [dict create gate [dict get $p g] p $p n $n]
    }
    if {!$splitting || ![place::split_fits [dict get $p w] [dict get $n w]]} {
        return ""
    }
    dict set p split 1
    dict set n split 1
    return [dict create gate "" p $p n $n split 1]
}

# Gate nets of a column: the P half's, then the N half's, of a split column
proc order::gate_nets {column} {
    if {[dict exists $column split]} {
        return [list [dict get $column p g] [dict get $column n g]]
    }
    return [list [dict get $column gate]]
}

# Count terminals of each net to tell shared nodes that need a contact
proc order::net_uses {fingers ports} {
    set uses [dict create]
    foreach finger $fingers {
        foreach terminal {d s g} {
            dict incr uses [dict get $finger $terminal]
        }
    }
    foreach port $ports {
        dict incr uses $port 2
    }
    return $uses
}

# Best orientation of one row by dynamic programming
proc order::row_orient {columns type} {
    set sequence {}
    set position 0
    foreach column $columns {
        set finger [dict get $column $type]
        if {$finger ne ""} {
            lappend sequence [list $position $finger]
        }
        incr position
    }
    if {![llength $sequence]} {
        return [list 0 {}]
    }
    # cost and back pointer for each orientation: 0 has d on the left
    set layers {}
    lassign [lindex $sequence 0] lastPosition lastFinger
    set costs [list 0 0]
    lappend layers [list {} {}]
    foreach item [lrange $sequence 1 end] {
        lassign $item itemPosition finger
        set newCosts {}
        set back {}
        foreach orient {0 1} {
            set left [dict get $finger [expr {$orient ? "s" : "d"}]]
            set best ""
            set bestFrom 0
            foreach from {0 1} {
                set right [dict get $lastFinger [expr {$from ? "d" : "s"}]]
                set shared [expr {$itemPosition == $lastPosition + 1 && $right eq $left}]
                set cost [expr {[lindex $costs $from] + ($shared ? 0 : 1)}]
                if {$best eq "" || $cost < $best} {
                    set best $cost
                    set bestFrom $from
                }
            }
            lappend newCosts $best
            lappend back $bestFrom
        }
        set costs $newCosts
        lappend layers $back
        set lastPosition $itemPosition
        set lastFinger $finger
    }
    set orient [expr {[lindex $costs 1] < [lindex $costs 0] ? 1 : 0}]
    set breaks [lindex $costs $orient]
    set orients [list $orient]
    for {set index [expr {[llength $layers] - 1}]} {$index > 0} {incr index -1} {
        set orient [lindex $layers $index $orient]
        set orients [linsert $orients 0 $orient]
    }
    set result {}
    foreach item $sequence orient $orients {
        lassign $item itemPosition finger
        if {$orient} {
            dict set finger left [dict get $finger s]
            dict set finger right [dict get $finger d]
        } else {
            dict set finger left [dict get $finger d]
            dict set finger right [dict get $finger s]
        }
        lappend result $itemPosition $finger
    }
    return [list $breaks $result]
}

# Orient both rows of an order and count its breaks
proc order::orient {columns} {
    lassign [row_orient $columns p] pBreaks pFingers
    lassign [row_orient $columns n] nBreaks nFingers
    set oriented $columns
    foreach {position finger} $pFingers {
        lset oriented $position [dict replace [lindex $oriented $position] p $finger]
    }
    foreach {position finger} $nFingers {
        lset oriented $position [dict replace [lindex $oriented $position] n $finger]
    }
    return [list [expr {$pBreaks + $nBreaks}] $oriented]
}

# Score an order: breaks, then crossings over the free tracks, then width, then net span
proc order::score {columns uses} {
    lassign [orient $columns] breaks oriented
    set positions [place::positions $oriented $uses]
    set sites [place::width $positions]
    set overflow [overflow $oriented $positions $uses]
    set first [dict create]
    set last [dict create]
    set position 0
    foreach column $oriented {
        foreach type {p n} {
            set finger [dict get $column $type]
            if {$finger eq ""} {
                continue
            }
            foreach terminal {d g s} {
                set net [dict get $finger $terminal]
                if {$net in {VDD VSS}} {
                    continue
                }
                if {![dict exists $first $net]} {
                    dict set first $net $position
                }
                dict set last $net $position
            }
        }
        incr position
    }
    set span 0
    dict for {net start} $first {
        incr span [expr {[dict get $last $net] - $start}]
    }
    return [list $breaks $overflow $sites $span]
}

# Nets that must cross each site boundary in Metal1, beyond the tracks that the sites beside it
# leave free
# A gate contact takes one track and a diffusion contact one more, a supply contact also the
# track beside its rail, and a net joined from N to P diffusion at one site the tracks between.
# Neighbouring columns of one gate net join by poly and take no track.
proc order::overflow {columns positions uses} {
    variable limits
    if {![info exists limits]} {
        set tracks [llength [place::get tracks]]
        set limits [dict create tracks $tracks \
            join [expr {[lindex [place::get bands p tracks] 0] - [lindex [place::get bands n tracks] end] + 1}]]
    }
    set tracks [dict get $limits tracks]
    set join [dict get $limits join]
    set blocked [dict create]
    set contacts [dict create]
    set terminals [dict create]
    set index 0
    foreach column $columns x $positions {
        if {[dict exists $column split]} {
            # two contacts and the track between them; no poly joins a split column
            dict incr blocked $x 3
            foreach net [gate_nets $column] {
                dict lappend terminals $net [list $x ""]
            }
        } else {
            dict incr blocked $x
            dict lappend terminals [dict get $column gate] [list $x $index]
        }
        incr index
    }
    foreach type {p n} {
        set beforeX ""
        set index 0
        foreach column $columns x $positions {
            set finger [dict get $column $type]
            if {$finger ne ""} {
                set left [dict get $finger left]
                if {$beforeX eq ""} {
                    dict lappend contacts [expr {$x - 1}] [list $type $left]
                } elseif {$beforeIndex == $index - 1 && $beforeRight eq $left} {
                    if {[dict get $uses $left] > 2} {
                        dict lappend contacts [expr {$beforeX + 1}] [list $type $left]
                    }
                } else {
                    dict lappend contacts [expr {$beforeX + 1}] [list $type $beforeRight]
                    dict lappend contacts [expr {$x - 1}] [list $type $left]
                }
                set beforeX $x
                set beforeIndex $index
                set beforeRight [dict get $finger right]
            }
            incr index
        }
        if {$beforeX ne ""} {
            dict lappend contacts [expr {$beforeX + 1}] [list $type $beforeRight]
        }
    }
    dict for {x list} $contacts {
        set seen {}
        foreach item $list {
            lassign $item type net
            dict lappend terminals $net [list $x ""]
            if {$net eq "VDD" || $net eq "VSS"} {
                dict incr blocked $x 2
            } elseif {$net in $seen} {
                dict incr blocked $x [expr {$join - 1}]
            } else {
                dict incr blocked $x
            }
            lappend seen $net
        }
    }

    # demand at the boundary after each site, as a running sum of starts and ends
    set width [expr {[lindex $positions end] + 2}]
    set change [lrepeat [expr {$width + 1}] 0]
    dict for {net list} $terminals {
        if {$net in {VDD VSS}} {
            continue
        }
        set list [lsort -integer -index 0 $list]
        set last [lindex $list 0]
        foreach item [lrange $list 1 end] {
            lassign $last a aColumn
            lassign $item b bColumn
            set last $item
            if {$a == $b || ($aColumn ne "" && $bColumn ne "" && $bColumn == $aColumn + 1)} {
                continue
            }
            lset change $a [expr {[lindex $change $a] + 1}]
            lset change $b [expr {[lindex $change $b] - 1}]
        }
    }
    set free [lrepeat [expr {$width + 1}] $tracks]
    dict for {x count} $blocked {
        lset free $x [expr {$tracks - $count}]
    }
    set overflow 0
    set demand 0
    for {set s 0} {$s < $width} {incr s} {
        incr demand [lindex $change $s]
        if {$demand > 0} {
            set room [expr {min([lindex $free $s], [lindex $free [expr {$s + 1}]])}]
            if {$demand > $room} {
                incr overflow [expr {$demand - $room}]
            }
        }
    }
    return $overflow
}

proc order::better {a b} {
    foreach x $a y $b {
        if {$x < $y} {
            return 1
        }
        if {$x > $y} {
            return 0
        }
    }
    return 0
}

proc order::random_int {limit} {
    return [expr {int(rand() * $limit)}]
}

# Walk random trails through one row's diffusion graph
proc order::euler_seed {columns type} {
    set edges {}
    set index 0
    foreach column $columns {
        set finger [dict get $column $type]
        if {$finger ne ""} {
            lappend edges [list $index [dict get $finger d] [dict get $finger s]]
        }
        incr index
    }
    set unused $edges
    set sequence {}
    while {[llength $unused]} {
        set degree [dict create]
        foreach edge $unused {
            dict incr degree [lindex $edge 1]
            dict incr degree [lindex $edge 2]
        }
        set odd {}
        dict for {net count} $degree {
            if {$count % 2} {
                lappend odd $net
            }
        }
        set starts [expr {[llength $odd] ? $odd : [dict keys $degree]}]
        set vertex [lindex $starts [random_int [llength $starts]]]
        while 1 {
            set incident {}
            set position 0
            foreach edge $unused {
                if {[lindex $edge 1] eq $vertex || [lindex $edge 2] eq $vertex} {
                    lappend incident $position
                }
                incr position
            }
            if {![llength $incident]} {
                break
            }
            set pick [lindex $incident [random_int [llength $incident]]]
            set edge [lindex $unused $pick]
            set unused [lreplace $unused $pick $pick]
            lappend sequence [lindex $edge 0]
            set vertex [expr {[lindex $edge 1] eq $vertex ? [lindex $edge 2] : [lindex $edge 1]}]
        }
    }
    set rest {}
    for {set index 0} {$index < [llength $columns]} {incr index} {
        if {$index ni $sequence} {
            lappend rest $index
        }
    }
    foreach index $rest {
        set sequence [linsert $sequence [random_int [expr {[llength $sequence] + 1}]] $index]
    }
    set result {}
    foreach index $sequence {
        lappend result [lindex $columns $index]
    }
    return $result
}

# Orders with the fingers of two columns paired anew: the N fingers exchanged, which also joins
# two lone columns into one; and, for neighbours, the first parted into two lone columns
proc order::repair {columns i j} {
    set a [lindex $columns $i]
    set b [lindex $columns $j]
    set result {}
    if {[dict get $a n] ne "" || [dict get $b n] ne ""} {
        set first [make_column [dict get $a p] [dict get $b n]]
        set second [make_column [dict get $b p] [dict get $a n]]
        set empty [expr {[dict get $a p] eq "" && [dict get $b n] eq "" ? "first"
            : ([dict get $b p] eq "" && [dict get $a n] eq "" ? "second" : "")}]
        if {($first ne "" || $empty eq "first") && ($second ne "" || $empty eq "second")} {
            set changed $columns
            lset changed $i $first
            lset changed $j $second
            lappend result [lsearch -all -inline -not -exact $changed ""]
        }
    }
    if {$j == $i + 1 && [dict get $a p] ne "" && [dict get $a n] ne ""} {
        set parted [lreplace $columns $i $i [make_column [dict get $a p] ""] [make_column "" [dict get $a n]]]
        lappend result $parted
    }
    return $result
}

# Improve an order by swaps, moves, reversals and new pairings
# The work of one run is bounded by the columns it scores, so that a wide cell stops
# after a fixed amount of work rather than after count squared times the sweeps. The bound is
# checked before each score, so a run never scores past its effort.
proc order::improve {columns uses effort} {
    variable sweeps
    variable splitting
    set count [llength $columns]
    if {$count > $effort} {
        error "an effort of $effort column scores cannot score the $count columns of the starting order"
    }
    set best [score $columns $uses]
    set spent $count
    for {set sweep 0} {$sweep < $sweeps} {incr sweep} {
        set changed 0
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set candidates {}
                set swapped $columns
                lset swapped $i [lindex $columns $j]
                lset swapped $j [lindex $columns $i]
                lappend candidates $swapped
                lappend candidates [concat [lrange $columns 0 [expr {$i - 1}]] \
                    [lreverse [lrange $columns $i $j]] [lrange $columns [expr {$j + 1}] end]]
                set item [lindex $columns $i]
                set moved [lreplace $columns $i $i]
                lappend candidates [linsert $moved $j $item]
                if {$splitting} {
                    lappend candidates {*}[repair $columns $i $j]
                }
                foreach candidate $candidates {
                    if {$spent + [llength $candidate] > $effort} {
                        return [list $best $columns]
                    }
                    incr spent [llength $candidate]
                    set value [score $candidate $uses]
                    if {[better $value $best]} {
                        set best $value
                        set columns $candidate
                        set count [llength $columns]
                        set changed 1
                    }
                }
            }
        }
        if {!$changed} {
            break
        }
    }
    return [list $best $columns]
}

# Order columns from a fixed seed and a fixed number of tries; keep the best distinct orders
# The tries run twice from the same seed: first with no new pairings, as the search was before
# split columns, and then with them. The best order of the first run is kept second among the
# candidates at the latest, because split columns take Metal1 tracks that routing may need.
proc order::run {fingers ports} {
    variable seed
    variable tries
    variable keep
    variable budget
    variable limits
    variable splitting
    unset -nocomplain limits
    set columns [pair $fingers]
    set uses [net_uses $fingers $ports]

    # a run must be able to score the starting order of the largest cell that folding allows
    set share [expr {$budget / ($tries + 1)}]
    if {$share < $fold::limit} {
        error "a share of $share column scores a run is less than the finger limit of $fold::limit"
    }
    set found {}
    foreach splitting {0 1} {
        expr {srand($seed)}
        set runs [list [improve $columns $uses $share]]
        for {set try 0} {$try < $tries} {incr try} {
            set type [expr {$try % 2 ? "n" : "p"}]
            lappend runs [improve [euler_seed $columns $type] $uses $share]
        }
        if {!$splitting} {
            set bestPlain [lindex [lsort -command order::compare $runs] 0]
        }
        lappend found {*}$runs
    }
    set sorted [lsort -command order::compare $found]
    if {[lindex $sorted 0] ne $bestPlain} {
        set sorted [linsert [lsearch -all -inline -not -exact $sorted $bestPlain] 1 $bestPlain]
    }
    set candidates {}
    set seen [dict create]
    foreach item $sorted {
        lassign $item value candidate
        lassign [orient $candidate] breaks oriented
        # the same devices in the same places and senses, since the fingers of one device are
        # interchangeable
        set key {}
        foreach column $oriented {
            lappend key [gate_nets $column]
            foreach type {p n} {
                set finger [dict get $column $type]
                lappend key [expr {$finger eq "" ? "" : [list [dict get $finger device] [dict get $finger w] [dict get $finger left]]}]
            }
        }
        if {[dict exists $seen $key]} {
            continue
        }
        dict set seen $key 1
        lappend candidates [dict create columns $oriented breaks $breaks score $value]
        if {[llength $candidates] >= $keep} {
            break
        }
    }
    set best [lindex $candidates 0]
    return [dict create columns [dict get $best columns] breaks [dict get $best breaks] uses $uses \
        score [dict get $best score] candidates $candidates]
}

proc order::compare {a b} {
    if {[better [lindex $a 0] [lindex $b 0]]} {
        return -1
    }
    if {[better [lindex $b 0] [lindex $a 0]]} {
        return 1
    }
    return 0
}
