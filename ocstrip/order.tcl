# Pairing and ordering

namespace eval order {
    # whether an improvement run pairs fingers anew, and may join fingers of different gates
    # into a split column
    variable splitting 1
    variable seed 4242
    variable tries 48
    variable sweeps 24
    variable keep 8
    # column scores of one cell over all its searches, and the parts of it that the stage search,
    # the windowed moves and the second search take; the main search shares the rest, 6,122 a run
    variable count 769000
    variable stageCount 40000
    variable windowCount 40000
    variable secondCount 40000
    variable stageTries 6
    variable window 3
    variable arrangements 4
    # oriented copies of fingers, so that a score does not copy each finger again, and the
    # tracks that a join takes for each pair of widths and placement
    variable turned
    array set turned {}
    variable joinTracks
    array set joinTracks {}
    variable channelOpen
    array set channelOpen {}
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
# The key " pins", which no net name can take, lists the signal ports for the crossing count.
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
    dict set uses " pins" [lsearch -all -inline -not -regexp $ports {^(VDD|VSS)$}]
    return $uses
}

# Best orientation of one row by dynamic programming
# Orientation 0 has d on the left. On equal costs the path from orientation 0 is kept.
proc order::row_orient {columns type} {
    variable turned
    set positions {}
    set fingers {}
    set position 0
    foreach column $columns {
        set finger [dict get $column $type]
        if {$finger ne ""} {
            lappend positions $position
            lappend fingers $finger
        }
        incr position
    }
    if {![llength $fingers]} {
        return [list 0 {}]
    }
    set cost0 0
    set cost1 0
    set layers [list {}]
    set lastPosition [lindex $positions 0]
    set lastD [dict get [lindex $fingers 0] d]
    set lastS [dict get [lindex $fingers 0] s]
    foreach itemPosition [lrange $positions 1 end] finger [lrange $fingers 1 end] {
        set d [dict get $finger d]
        set s [dict get $finger s]
        set next [expr {$itemPosition == $lastPosition + 1}]
        # the last finger's right net is s from orientation 0 and d from orientation 1
        set from0 [expr {$cost0 + !($next && $lastS eq $d)}]
        set from1 [expr {$cost1 + !($next && $lastD eq $d)}]
        set back0 [expr {$from1 < $from0}]
        set new0 [expr {$back0 ? $from1 : $from0}]
        set from0 [expr {$cost0 + !($next && $lastS eq $s)}]
        set from1 [expr {$cost1 + !($next && $lastD eq $s)}]
        set back1 [expr {$from1 < $from0}]
        set cost1 [expr {$back1 ? $from1 : $from0}]
        set cost0 $new0
        lappend layers [list $back0 $back1]
        set lastPosition $itemPosition
        set lastD $d
        set lastS $s
    }
    set orient [expr {$cost1 < $cost0 ? 1 : 0}]
    set breaks [expr {$orient ? $cost1 : $cost0}]
    set orients [list $orient]
    for {set index [expr {[llength $layers] - 1}]} {$index > 0} {incr index -1} {
        set orient [lindex $layers $index $orient]
        lappend orients $orient
    }
    set result {}
    foreach itemPosition $positions finger $fingers orient [lreverse $orients] {
        set key $orient$finger
        if {![info exists turned($key)]} {
            if {$orient} {
                dict set finger left [dict get $finger s]
                dict set finger right [dict get $finger d]
            } else {
                dict set finger left [dict get $finger d]
                dict set finger right [dict get $finger s]
            }
            set turned($key) $finger
        }
        lappend result $itemPosition $turned($key)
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
# leave free, in the better of the two finger placements
# A gate contact takes one track and a diffusion contact one more, a supply contact also the
# track beside its rail, and a net joined from N to P diffusion at one site the tracks between its
# two contacts, which depend on the placement and the fingers' widths. Each signal pin takes two
# tracks at two neighbouring sites along its net, where they leave the most room. Neighbouring
# columns of one gate net join by poly and take no track.
proc order::overflow {columns positions uses} {
    variable limits
    if {![info exists limits]} {
        set limits [dict create tracks [llength [place::get tracks]]]
    }
    set tracks [dict get $limits tracks]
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
                set w [dict get $finger w]
                if {$beforeX eq ""} {
                    dict lappend contacts [expr {$x - 1}] [list $type $left $w]
                } elseif {$beforeIndex == $index - 1 && $beforeRight eq $left} {
                    if {[dict get $uses $left] > 2} {
                        dict lappend contacts [expr {$beforeX + 1}] [list $type $left $w]
                    }
                } else {
                    dict lappend contacts [expr {$beforeX + 1}] [list $type $beforeRight $beforeW]
                    dict lappend contacts [expr {$x - 1}] [list $type $left $w]
                }
                set beforeX $x
                set beforeIndex $index
                set beforeRight [dict get $finger right]
                set beforeW $w
            }
            incr index
        }
        if {$beforeX ne ""} {
            dict lappend contacts [expr {$beforeX + 1}] [list $type $beforeRight $beforeW]
        }
    }

    # joins take the tracks between the two contacts, which differ between the placements
    set joins {}
    set joined [dict create]
    dict for {x list} $contacts {
        set seen [dict create]
        foreach item $list {
            lassign $item type net w
            dict lappend terminals $net [list $x ""]
            if {$net eq "VDD" || $net eq "VSS"} {
                dict incr blocked $x 2
            } elseif {[dict exists $seen $net]} {
                lassign [dict get $seen $net] otherType otherW
                if {$otherType ne $type} {
                    lappend joins $x [expr {$type eq "n" ? $w : $otherW}] [expr {$type eq "p" ? $w : $otherW}]
                    dict lappend joined $net $x
                } else {
                    dict incr blocked $x
                }
            } else {
                dict incr blocked $x
                dict set seen $net [list $type $w]
            }
        }
    }

    # demand at the boundary after each site, as a running sum of starts and ends
    set width [expr {[lindex $positions end] + 2}]
    set change [lrepeat [expr {$width + 1}] 0]
    set spans [dict create]
    dict for {net list} $terminals {
        if {$net in {VDD VSS}} {
            continue
        }
        set list [lsort -integer -index 0 $list]
        dict set spans $net [list [lindex $list 0 0] [lindex $list end 0]]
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
    set least ""
    foreach mode {near far} {
        set taken $blocked
        foreach {x wN wP} $joins {
            dict incr taken $x [expr {[join_tracks $wN $wP $mode] - 1}]
        }
        set free [lrepeat [expr {$width + 1}] $tracks]
        dict for {x count} $taken {
            lset free $x [expr {$tracks - $count}]
        }
        set free [pin_blocks $free $spans $uses $width $joined]
        set channels [rail_channels $columns $positions $width $mode]
        set overflow 0
        set demand 0
        for {set s 0} {$s < $width} {incr s} {
            incr demand [lindex $change $s]
            if {$demand > 0} {
                set room [expr {min([lindex $free $s], [lindex $free [expr {$s + 1}]]) + [lindex $channels $s]}]
                if {$demand > $room} {
                    incr overflow [expr {$demand - $room}]
                }
            }
        }
        if {$least eq "" || $overflow < $least} {
            set least $overflow
        }
    }
    return $least
}

# Rail channels that can carry a net across the boundary after each site: the channel below the N
# band and the one above the P band each pass every site but a split column and a gate column
# whose finger in their row comes too near them, and a run of open sites counts at a boundary only
# where it holds a gate column on both sides, because a net enters the channel from a gate
proc order::rail_channels {columns positions width mode} {
    variable channelOpen
    set gateSites [dict create]
    foreach x $positions {
        dict set gateSites $x 1
    }
    set result [lrepeat $width 0]
    foreach type {n p} {
        set open [lrepeat [expr {$width + 1}] 1]
        foreach column $columns x $positions {
            set finger [dict get $column $type]
            if {[dict exists $column split]} {
                lset open $x 0
            } elseif {$finger ne ""} {
                set key "$type [dict get $finger w] $mode"
                if {![info exists channelOpen($key)]} {
                    set channelOpen($key) [place::channel_open $type [place::finger_span $type [dict get $finger w] $mode]]
                }
                lset open $x $channelOpen($key)
            }
        }

        # gate columns of the open run, seen from each side of each boundary
        set left [lrepeat [expr {$width + 1}] 0]
        set seen 0
        for {set x 0} {$x <= $width} {incr x} {
            set seen [expr {[lindex $open $x] && ($seen || [dict exists $gateSites $x])}]
            lset left $x $seen
        }
        set seen 0
        for {set x $width} {$x >= 0} {incr x -1} {
            set seen [expr {[lindex $open $x] && ($seen || [dict exists $gateSites $x])}]
            if {$x > 0 && $seen && [lindex $left [expr {$x - 1}]]} {
                lset result [expr {$x - 1}] [expr {[lindex $result [expr {$x - 1}]] + 1}]
            }
        }
    }
    return $result
}

# Tracks from an N finger's highest contact track to a P finger's lowest, both ends counted
proc order::join_tracks {wN wP mode} {
    variable joinTracks
    set key "$wN $wP $mode"
    if {![info exists joinTracks($key)]} {
        set low [lindex [place::contact_tracks [place::finger_span n $wN $mode]] end]
        set high [lindex [place::contact_tracks [place::finger_span p $wP $mode]] 0]
        set joinTracks($key) [expr {$high - $low + 1}]
    }
    return $joinTracks($key)
}

# Free tracks at each site once each signal pin takes its block of two tracks at two neighbouring
# sites along its net, where they leave the most room; pins are placed in the order of the ports
# The net's own wire holds one of the two tracks at each site, and its join at a site holds both.
proc order::pin_blocks {free spans uses width {joined {}}} {
    if {![dict exists $uses " pins"]} {
        return $free
    }
    foreach net [dict get $uses " pins"] {
        if {![dict exists $spans $net]} {
            continue
        }
        lassign [dict get $spans $net] first last
        set best ""
        for {set s [expr {max(0, $first - 1)}]} {$s <= min($last, $width - 2)} {incr s} {
            set room [expr {min([lindex $free $s], [lindex $free [expr {$s + 1}]])}]
            if {$best eq "" || $room > [lindex $best 0]} {
                set best [list $room $s]
            }
        }
        if {$best ne ""} {
            set s [lindex $best 1]
            set sites [expr {[dict exists $joined $net] ? [dict get $joined $net] : {}}]
            foreach x [list $s [expr {$s + 1}]] {
                if {$x ni $sites} {
                    lset free $x [expr {[lindex $free $x] - 1}]
                }
            }
        }
    }
    return $free
}

# A score ranked for a search: breaks first, or crossing overflow, then sites, then breaks
proc order::ranked {value rank} {
    if {$rank eq "overflow"} {
        lassign $value breaks overflow sites span
        return [list $overflow $sites $breaks $span]
    }
    return $value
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

# Orders one step from an order: columns i and j swapped, the run between them reversed, column
# i moved to j, and their fingers paired anew
proc order::moves {columns i j} {
    variable splitting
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
    return $candidates
}

# Improve an order by swaps, moves, reversals and new pairings
# The work of one run is bounded by the columns it scores, so that a wide cell stops
# after a fixed amount of work rather than after count squared times the sweeps. The bound is
# checked before each score, so a run never scores past its effort.
proc order::improve {columns uses effort {rank breaks}} {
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
                foreach candidate [moves $columns $i $j] {
                    if {$spent + [llength $candidate] > $effort} {
                        return [list $best $columns]
                    }
                    incr spent [llength $candidate]
                    set value [score $candidate $uses]
                    if {[better [ranked $value $rank] [ranked $best $rank]]} {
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

# Stages of a cell: each instance of a hierarchical schematic, and among the other fingers each
# channel-connected component, the fingers joined through source and drain with the supplies
# left out
# Each finger is marked with the index of its stage, and each stage has a kind: an instance
# takes its subcircuit's name, so that instances of one subcircuit share a search.
proc order::stages {fingers} {
    set parent [dict create]
    foreach finger $fingers {
        if {[dict exists $finger block]} {
            continue
        }
        set nets {}
        foreach terminal {d s} {
            set net [dict get $finger $terminal]
            if {$net ni {VDD VSS}} {
                lappend nets $net
            }
        }
        if {[llength $nets] == 2} {
            set a [root parent [lindex $nets 0]]
            set b [root parent [lindex $nets 1]]
            if {$a ne $b} {
                dict set parent $a $b
            }
        }
    }
    set keys {}
    set marked {}
    set stages {}
    foreach finger $fingers {
        if {[dict exists $finger block]} {
            set key "block [dict get $finger block]"
            set kind "subcircuit [dict get $finger kind]"
        } else {
            set nets [lsearch -all -inline -not -regexp [list [dict get $finger d] [dict get $finger s]] {^(VDD|VSS)$}]
            if {[llength $nets]} {
                set key "stage [root parent [lindex $nets 0]]"
            } else {
                set key "finger [dict get $finger id]"
            }
            set kind $key
        }
        set index [lsearch -exact $keys $key]
        if {$index < 0} {
            set index [llength $keys]
            lappend keys $key
            lappend stages [dict create kind $kind fingers {}]
        }
        dict set finger stage $index
        lappend marked $finger
        set stage [lindex $stages $index]
        dict lappend stage fingers $finger
        lset stages $index $stage
    }
    return [list $marked $stages]
}

# Root of a net in a union of nets
proc order::root {parentName net} {
    upvar 1 $parentName parent
    while {[dict exists $parent $net]} {
        set net [dict get $parent $net]
    }
    return $net
}

# Name of each finger within its subcircuit instance, numbered among the fingers of its device
proc order::local_names {fingers} {
    set names {}
    set seen [dict create]
    foreach finger $fingers {
        set local [expr {[dict exists $finger local] ? [dict get $finger local] : [dict get $finger device]}]
        dict incr seen $local
        lappend names "$local [dict get $seen $local]"
    }
    return $names
}

# An order of one stage given as another instance's order of the same subcircuit
proc order::map_order {columns from to} {
    set byName [dict create]
    foreach finger $to name [local_names $to] {
        dict set byName $name $finger
    }
    set nameOf [dict create]
    foreach finger $from name [local_names $from] {
        dict set nameOf [dict get $finger id] $name
    }
    set mapped {}
    foreach column $columns {
        set fingers {}
        foreach type {p n} {
            set finger [dict get $column $type]
            if {$finger ne ""} {
                set finger [dict get $byName [dict get $nameOf [dict get $finger id]]]
            }
            lappend fingers $finger
        }
        lappend mapped [make_column {*}$fingers]
    }
    return $mapped
}

# Best order of each stage, by the present search with a few tries, one search a subcircuit
proc order::stage_orders {stages uses effort} {
    variable stageTries
    variable splitting
    set saved $splitting
    set splitting 0
    set searched [dict create]
    set big 0
    foreach stage $stages {
        if {[llength [pair [dict get $stage fingers]]] > 2 && ![dict exists $searched [dict get $stage kind]]} {
            dict set searched [dict get $stage kind] 1
            incr big
        }
    }
    set share [expr {$big ? $effort / ($big * ($stageTries + 1)) : 0}]
    set searched [dict create]
    set orders {}
    foreach stage $stages {
        set kind [dict get $stage kind]
        set fingers [dict get $stage fingers]
        set columns [pair $fingers]
        if {[dict exists $searched $kind]} {
            lassign [dict get $searched $kind] from best
            set mapped [map_order $best $from $fingers]
            if {"" ni $mapped} {
                lappend orders $mapped
                continue
            }
        }
        if {[llength $columns] > 2 && $share >= [llength $columns]} {
            set runs [list [improve $columns $uses $share]]
            for {set try 0} {$try < $stageTries} {incr try} {
                set type [expr {$try % 2 ? "n" : "p"}]
                lappend runs [improve [euler_seed $columns $type] $uses $share]
            }
            set columns [lindex [lsort -command order::compare $runs] 0 1]
        }
        if {![dict exists $searched $kind]} {
            dict set searched $kind [list $fingers $columns]
        }
        lappend orders $columns
    }
    set splitting $saved
    return $orders
}

# Join stage orders in a sequence of stage indices, each reversed where it is flipped
proc order::joined {orders sequence} {
    set columns {}
    foreach item $sequence {
        lassign $item index flip
        set order [lindex $orders $index]
        lappend columns {*}[expr {$flip ? [lreverse $order] : $order}]
    }
    return $columns
}

# Arrange the stages and flip them to least crossing overflow, then fewest sites and breaks
# Each arrangement starts from the netlist's sequence or a shuffled one and moves one stage or
# flips one while that helps. The best distinct arrangements are returned as orders.
proc order::arrange {orders uses effort} {
    variable arrangements
    set count [llength $orders]
    set size 0
    foreach order $orders {
        incr size [llength $order]
    }
    set spent 0
    set results {}
    set start {}
    for {set index 0} {$index < $count} {incr index} {
        lappend start [list $index 0]
    }
    while {$spent + $size <= $effort} {
        set sequence $start
        if {[llength $results]} {
            set sequence {}
            foreach item [shuffled $start] {
                lappend sequence [list [lindex $item 0] [random_int 2]]
            }
        }
        set best [ranked [score [joined $orders $sequence] $uses] overflow]
        incr spent $size
        set changed 1
        while {$changed && $spent + $size <= $effort} {
            set changed 0
            set tries {}
            for {set i 0} {$i < $count} {incr i} {
                set flipped $sequence
                lset flipped $i 1 [expr {![lindex $sequence $i 1]}]
                lappend tries $flipped
                for {set j 0} {$j < $count} {incr j} {
                    if {$j != $i} {
                        lappend tries [linsert [lreplace $sequence $i $i] $j [lindex $sequence $i]]
                    }
                }
            }
            foreach candidate $tries {
                if {$spent + $size > $effort} {
                    break
                }
                incr spent $size
                set value [ranked [score [joined $orders $candidate] $uses] overflow]
                if {[better $value $best]} {
                    set best $value
                    set sequence $candidate
                    set changed 1
                    break
                }
            }
        }
        lappend results [list $best $sequence]
        if {$count < 2} {
            break
        }
    }
    set found {}
    foreach item [lsort -command order::compare $results] {
        set columns [joined $orders [lindex $item 1]]
        if {$columns ni $found && [lreverse $columns] ni $found} {
            lappend found $columns
        }
        if {[llength $found] >= $arrangements} {
            break
        }
    }
    return $found
}

proc order::shuffled {items} {
    set result {}
    foreach item $items {
        set result [linsert $result [random_int [expr {[llength $result] + 1}]] $item]
    }
    return $result
}

# Stage of a column: its P finger's, else its N finger's
proc order::column_stage {column} {
    set finger [dict get $column p]
    if {$finger eq ""} {
        set finger [dict get $column n]
    }
    return [dict get $finger stage]
}

# Improve an order by moves across each edge between stages
# The whole-row runs spend their share on pairs near the left end of a long row, so each edge gets
# moves of its own here: every pair of a column among the window before the edge and one among
# the window after it. Each sweep over the edges gives every edge an equal part of the count left,
# so that the last edges are reached, and the sweeps go on until one finds nothing better.
proc order::edge_improve {columns uses effort {rank breaks}} {
    variable window
    set count [llength $columns]
    if {$count > $effort} {
        error "an effort of $effort column scores cannot score the $count columns of the starting order"
    }
    set best [score $columns $uses]
    set spent $count
    set changed 1
    while {$changed} {
        set changed 0
        set edges 0
        for {set edge [next_edge $columns 1]} {$edge ne ""} {set edge [next_edge $columns [expr {$edge + 1}]]} {
            incr edges
        }
        if {!$edges} {
            break
        }
        set part [expr {($effort - $spent) / $edges}]
        set edge [next_edge $columns 1]
        while {$edge ne ""} {
            set limit [expr {$spent + $part}]
            set full 0
            for {set i [expr {max(0, $edge - $window)}]} {$i < $edge && !$full} {incr i} {
                for {set j $edge} {$j < min($edge + $window, [llength $columns]) && !$full} {incr j} {
                    foreach candidate [moves $columns $i $j] {
                        if {$spent + [llength $candidate] > $effort} {
                            return [list $best $columns]
                        }
                        if {$spent + [llength $candidate] > $limit} {
                            set full 1
                            break
                        }
                        incr spent [llength $candidate]
                        set value [score $candidate $uses]
                        if {[better [ranked $value $rank] [ranked $best $rank]]} {
                            set best $value
                            set columns $candidate
                            set changed 1
                        }
                    }
                }
            }
            set edge [next_edge $columns [expr {$edge + 1}]]
        }
    }
    return [list $best $columns]
}

# First column at or after a position whose stage differs from the column before it
proc order::next_edge {columns position} {
    for {set index [expr {max(1, $position)}]} {$index < [llength $columns]} {incr index} {
        if {[column_stage [lindex $columns [expr {$index - 1}]]] != [column_stage [lindex $columns $index]]} {
            return $index
        }
    }
    return ""
}

# Order columns from a fixed seed and a fixed number of tries; keep the best distinct orders
# The tries run twice from the same seed, first with no new pairings and then with them. A cell of
# more than one stage adds the arrangements of its stages as starting orders of both, and windowed
# moves at the stage edges of the best results.
# The best order of the first run is kept second among the candidates at the latest, because
# split columns take Metal1 tracks that routing may need.
# When the best order still overflows, a second search ranks crossing overflow first, then sites,
# then breaks, because a break costs three sites and a contacted node two. The kept orders then
# alternate between the two rankings, the main one first, because an order that does not overflow
# may still fail to route.
proc order::run {fingers ports} {
    variable seed
    variable tries
    variable keep
    variable count
    variable limits
    variable splitting
    variable arrangements
    variable stageCount
    variable windowCount
    variable secondCount
    unset -nocomplain limits
    lassign [stages $fingers] fingers stages
    set columns [pair $fingers]
    set uses [net_uses $fingers $ports]

    # a run must be able to score the starting order of the largest cell that folding allows
    set main [expr {$count - $stageCount - $windowCount - $secondCount}]
    set share [expr {$main / (2 * ($tries + 1 + $arrangements))}]
    if {$share < $fold::limit} {
        error "a share of $share column scores a run is less than the finger limit of $fold::limit"
    }

    # stage search, skipped for a cell of one stage
    set seeds {}
    if {[llength $stages] > 1} {
        expr {srand($seed)}
        set orders [stage_orders $stages $uses [expr {$stageCount / 2}]]
        set seeds [arrange $orders $uses [expr {$stageCount / 2}]]
    }

    set found {}
    foreach splitting {0 1} {
        expr {srand($seed)}
        set runs [list [improve $columns $uses $share]]
        for {set try 0} {$try < $tries} {incr try} {
            set type [expr {$try % 2 ? "n" : "p"}]
            lappend runs [improve [euler_seed $columns $type] $uses $share]
        }
        foreach start $seeds {
            lappend runs [improve $start $uses $share]
        }
        if {!$splitting} {
            set bestPlain [lindex [lsort -command order::compare $runs] 0]
        }
        lappend found {*}$runs
    }

    # windowed moves at the stage edges of the best orders
    if {[llength $stages] > 1} {
        set starts [best_distinct $found 4 breaks]
        set each [expr {$windowCount / [llength $starts]}]
        foreach item $starts {
            lappend found [edge_improve [lindex $item 1] $uses $each]
        }
    }

    set sorted [lsort -command order::compare $found]
    if {[lindex $sorted 0] ne $bestPlain} {
        set sorted [linsert [lsearch -all -inline -not -exact $sorted $bestPlain] 1 $bestPlain]
    }
    if {[lindex $sorted 0 0 1] > 0} {
        set second {}
        set starts [best_distinct $found 4 overflow]
        foreach start $seeds {
            lappend starts [list {} $start]
        }
        set each [expr {$secondCount / (2 * [llength $starts])}]
        foreach item $starts {
            set result [improve [lindex $item 1] $uses $each overflow]
            lappend second $result
            if {[llength $stages] > 1} {
                lappend second [edge_improve [lindex $result 1] $uses $each overflow]
            }
        }

        # interleave the main and overflow rankings
        set second [lsort -command [list order::compare_by overflow] [concat $second $found]]
        set both {}
        foreach main $sorted other $second {
            lappend both {*}[expr {$main eq "" ? {} : [list $main]}] {*}[expr {$other eq "" ? {} : [list $other]}]
        }
        set sorted $both
        if {[lsearch -exact [lrange $sorted 0 1] $bestPlain] < 0} {
            set sorted [linsert [lsearch -all -inline -not -exact $sorted $bestPlain] 1 $bestPlain]
        }
    }
    set candidates {}
    set seen [dict create]
    foreach item $sorted {
        lassign $item value candidate
        lassign [orient $candidate] breaks oriented
        set key [order_key $oriented]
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

# The same devices in the same places and senses, since the fingers of one device are
# interchangeable
proc order::order_key {oriented} {
    set key {}
    foreach column $oriented {
        lappend key [gate_nets $column]
        foreach type {p n} {
            set finger [dict get $column $type]
            lappend key [expr {$finger eq "" ? "" : [list [dict get $finger device] [dict get $finger w] [dict get $finger left]]}]
        }
    }
    return $key
}

# The best results of distinct orders under a ranking
proc order::best_distinct {results count rank} {
    set chosen {}
    set seen [dict create]
    foreach item [lsort -command [list order::compare_by $rank] $results] {
        set key [order_key [lindex [orient [lindex $item 1]] 1]]
        if {![dict exists $seen $key]} {
            dict set seen $key 1
            lappend chosen $item
        }
        if {[llength $chosen] >= $count} {
            break
        }
    }
    return $chosen
}

proc order::compare_by {rank a b} {
    set x [ranked [lindex $a 0] $rank]
    set y [ranked [lindex $b 0] $rank]
    if {[better $x $y]} {
        return -1
    }
    if {[better $y $x]} {
        return 1
    }
    return 0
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
