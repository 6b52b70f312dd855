# Shapes and painting

namespace eval draw {
    # heights of the gate contacts of split columns, which sit off the tracks
    variable pads {}
}

proc draw::grid_round {value} {
    set step $rules::value(grid)
    return [format %.3f [expr {round($value / $step) * $step}]]
}

proc draw::rect {layer x0 y0 x1 y1 {net ""}} {
    return [list $layer [grid_round $x0] [grid_round $y0] [grid_round $x1] [grid_round $y1] $net]
}

proc draw::node_xy {node} {
    variable pads
    set site [place::get site]
    set parts [split $node ,]
    set x [expr {$site * ([lindex $parts 1] + 0.5)}]
    if {[dict exists $pads $node]} {
        return [list $x [dict get $pads $node]]
    }
    return [list $x [place::poly_y [lindex $parts 2]]]
}

# Template shapes: wells, ties, rails
proc draw::frame {width} {
    set site [place::get site]
    set right [expr {$width * $site}]
    set height $template::value(row_height)
    set half [expr {$template::value(rail_width) / 2.0}]
    set shapes {}
    lappend shapes [rect nwell [expr {-$template::value(nwell_side)}] $template::value(nwell_bottom) \
        [expr {$right + $template::value(nwell_side)}] $template::value(nwell_top)]
    lappend shapes [rect psd 0 $template::value(tie_sub_bottom) $right $template::value(tie_sub_top) VSS]
    lappend shapes [rect nsd 0 $template::value(tie_well_bottom) $right $template::value(tie_well_top) VDD]
    lappend shapes [rect m1 0 [expr {-$half}] $right $half VSS]
    lappend shapes [rect m1 0 [expr {$height - $half}] $right [expr {$height + $half}] VDD]

    # tie contacts at every site centre
    set cut [place::get cut]
    for {set c 0} {$c < $width} {incr c} {
        set x [expr {$site * ($c + 0.5)}]
        lappend shapes [rect psc [expr {$x - $cut}] [expr {-$cut}] [expr {$x + $cut}] $cut VSS]
        set y [expr {($template::value(tie_well_bottom) + $template::value(tie_well_top)) / 2.0}]
        lappend shapes [rect nsc [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}] VDD]
    }
    return $shapes
}

# Every shape of a placed and routed cell
proc draw::shapes {layout result} {
    variable pads
    set pads [dict get $layout poly pads]
    set site [place::get site]
    set width [dict get $layout width]
    set shapes [frame $width]
    set cut [place::get cut]
    set pad [place::get pad]
    set half [expr {[place::get metal] / 2.0}]
    set metalPad [place::get metalPad]
    set routes [dict get $result routes]

    # diffusion and poly
    foreach diffusion [dict get $layout diffusions] {
        set layer [expr {[dict get $diffusion type] eq "n" ? "ndiff" : "pdiff"}]
        lappend shapes [rect $layer [dict get $diffusion x0] [dict get $diffusion y0] \
            [dict get $diffusion x1] [dict get $diffusion y1]]
    }
    set halfGate [expr {[place::get poly] / 2.0}]
    foreach poly [dict get $layout polys] {
        set x [dict get $poly x]
        set net [dict get $poly net]
        lappend shapes [rect poly [expr {$x - $halfGate}] [dict get $poly y0] [expr {$x + $halfGate}] [dict get $poly y1] $net]
    }

    # routed nodes, edges, vias and pins
    set rows [llength [place::get tracks]]
    dict for {net route} $routes {
        foreach node [dict get $route nodes] {
            lassign [node_xy $node] x y
            if {[string index $node 0] eq "p"} {
                continue
            }
            lappend shapes [rect m1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net]
            set k [lindex [split $node ,] 2]
            if {$net eq "VSS" && $k == 0} {
                lappend shapes [rect m1 [expr {$x - $half}] 0 [expr {$x + $half}] $y $net]
            }
            if {$net eq "VDD" && $k == $rows - 1} {
                lappend shapes [rect m1 [expr {$x - $half}] $y [expr {$x + $half}] $template::value(row_height) $net]
            }
        }
        foreach edge [dict get $route edges] {
            lassign $edge from to
            lassign [node_xy $from] x0 y0
            lassign [node_xy $to] x1 y1
            set layerFrom [string index $from 0]
            set layerTo [string index $to 0]
            if {$layerFrom ne $layerTo} {
                # gate contact, with the gate's poly carried to it where it lies outside the gate
                # and Metal1 carried from the track where a split column's contact lies off it
                set node [expr {$layerFrom eq "p" ? $from : $to}]
                lassign [node_xy $node] x0 y0
                set track [lindex [place::get tracks] [lindex [split $node ,] 2]]
                lappend shapes [rect poly [expr {$x0 - $pad}] [expr {$y0 - $pad}] [expr {$x0 + $pad}] [expr {$y0 + $pad}] $net]
                lappend shapes [rect m1 [expr {$x0 - $metalPad}] [expr {$y0 - $half}] [expr {$x0 + $metalPad}] [expr {$y0 + $half}] $net]
                lappend shapes [rect pc [expr {$x0 - $cut}] [expr {$y0 - $cut}] [expr {$x0 + $cut}] [expr {$y0 + $cut}] $net]
                if {abs($track - $y0) > 1e-9} {
                    lappend shapes [rect m1 [expr {$x0 - $half}] [expr {min($track, $y0) - $half}] \
                        [expr {$x0 + $half}] [expr {max($track, $y0) + $half}] $net]
                }
                # the net's own Metal1 on a track that the off-track contact comes close to is
                # joined to the contact across the whole pad, so that no notch is left
                lassign [split $node ,] layer c k
                dict for {near owner} [dict get $layout poly blocked] {
                    lassign [split $near ,] nearLayer nearC nearK
                    if {$owner eq $net && $nearC == $c && $near in [dict get $route nodes]} {
                        set nearY [lindex [place::get tracks] $nearK]
                        lappend shapes [rect m1 [expr {$x0 - $metalPad}] [expr {min($nearY, $y0) - $half}] \
                            [expr {$x0 + $metalPad}] [expr {max($nearY, $y0) + $half}] $net]
                    }
                }
                lappend shapes {*}[gate_stub $layout $node $net]
                continue
            }
            set lowX [expr {min($x0, $x1)}]
            set highX [expr {max($x0, $x1)}]
            set lowY [expr {min($y0, $y1)}]
            set highY [expr {max($y0, $y1)}]
            if {$layerFrom eq "p"} {
                # on the track, with a jog at a split column's contact that lies off it
                set trackFrom [place::poly_y [lindex [split $from ,] 2]]
                set trackTo [place::poly_y [lindex [split $to ,] 2]]
                lappend shapes [rect poly [expr {$lowX - $halfGate}] [expr {min($trackFrom, $trackTo) - $halfGate}] \
                    [expr {$highX + $halfGate}] [expr {max($trackFrom, $trackTo) + $halfGate}] $net]
                foreach {x y track} [list $x0 $y0 $trackFrom $x1 $y1 $trackTo] {
                    if {abs($y - $track) > 1e-9} {
                        lappend shapes [rect poly [expr {$x - $halfGate}] [expr {min($y, $track) - $halfGate}] \
                            [expr {$x + $halfGate}] [expr {max($y, $track) + $halfGate}] $net]
                    }
                }
                lappend shapes {*}[gate_stub $layout $from $net] {*}[gate_stub $layout $to $net]
            } else {
                lappend shapes [rect m1 [expr {$lowX - $half}] [expr {$lowY - $half}] [expr {$highX + $half}] [expr {$highY + $half}] $net]
            }
        }
        lappend shapes {*}[pad_fills $route $net] {*}[channel_fills $route $net]
        set pin [dict get $route pin]
        if {$pin ne ""} {
            set members [route::block_nodes $pin]
            lassign [node_xy [lindex $members 0]] x0 y0
            lassign [node_xy [lindex $members 3]] x1 y1
            lappend shapes [rect m1 [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}] $net]
        }
    }

    # diffusion contacts wherever the contact's own net holds a window track
    foreach contact [dict get $layout contacts] {
        set net [dict get $contact net]
        if {![dict exists $routes $net]} {
            error "diffusion contact of net $net is not routed"
        }
        set nodes [dict get $routes $net nodes]
        set x [dict get $contact x]
        set layer [expr {[dict get $contact type] eq "n" ? "ndc" : "pdc"}]
        set placed 0
        foreach k [dict get $contact tracks] {
            if {"m,[dict get $contact site],$k" ni $nodes} {
                continue
            }
            set y [lindex [place::get tracks] $k]
            lappend shapes [rect m1 [expr {$x - $metalPad}] [expr {$y - $half}] [expr {$x + $metalPad}] [expr {$y + $half}] $net]
            lappend shapes [rect $layer [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}] $net]
            incr placed
        }
        if {!$placed} {
            error "diffusion contact of net $net at site [dict get $contact site] has no routed track"
        }
    }
    return $shapes
}

# Poly between a gate pad and the net's own poly on the next track of its column
# A pad reaches 0.15 um towards the next track, so a poly wire that leaves there sideways would
# leave a notch of 0.125 um against Gat.b unless the space between them is filled.
proc draw::pad_fills {route net} {
    set pads {}
    set sideways {}
    foreach edge [dict get $route edges] {
        lassign $edge from to
        set fromLayer [string index $from 0]
        set toLayer [string index $to 0]
        if {$fromLayer ne $toLayer} {
            lappend pads [expr {$fromLayer eq "p" ? $from : $to}]
        } elseif {$fromLayer eq "p" && [lindex [split $from ,] 2] == [lindex [split $to ,] 2]} {
            lappend sideways $from $to
        }
    }
    set pad [place::get pad]
    set shapes {}
    foreach node [lsort -unique $pads] {
        lassign [split $node ,] layer c k
        foreach next [list [expr {$k - 1}] [expr {$k + 1}]] {
            set other "p,$c,$next"
            if {$other in $pads || $other in $sideways} {
                lassign [node_xy $node] x y
                lassign [node_xy $other] x1 y1
                lappend shapes [rect poly [expr {$x - $pad}] [expr {min($y, $y1)}] [expr {$x + $pad}] [expr {max($y, $y1)}] $net]
            }
        }
    }
    return $shapes
}

# Poly between a net's rail channel node and its node on the next track of the same column
# The two lie closer than Gat_b, so two shapes of one net there would leave a notch.
proc draw::channel_fills {route net} {
    set rows [llength [place::get tracks]]
    set half [expr {[place::get poly] / 2.0}]
    set nodes [lsort -unique [concat {*}[dict get $route edges]]]
    set shapes {}
    foreach node $nodes {
        lassign [split $node ,] layer c k
        if {$layer ne "p" || ($k != -1 && $k != $rows)} {
            continue
        }
        set partner "p,$c,[expr {$k < 0 ? 0 : $rows - 1}]"
        if {$partner in $nodes} {
            lassign [node_xy $node] x y
            lassign [node_xy $partner] x1 y1
            lappend shapes [rect poly [expr {$x - $half}] [expr {min($y, $y1) - $half}] [expr {$x + $half}] [expr {max($y, $y1) + $half}] $net]
        }
    }
    return $shapes
}

# Poly from a gate column's drawn gate to a node of that column outside it
# Only a node that is a terminal of the gate gets it: the gate's own net may pass through a rail
# channel node of the column where poly down to the gate would cross diffusion.
proc draw::gate_stub {layout node net} {
    lassign [split $node ,] layer c k
    foreach poly [dict get $layout polys] {
        if {[dict get $poly site] != $c || [dict get $poly net] ne $net} {
            continue
        }
        if {$node ni [dict get $layout poly terminals [dict get $poly key]]} {
            continue
        }
        lassign [node_xy $node] x y
        set half [expr {[place::get poly] / 2.0}]
        if {$y < [dict get $poly y0]} {
            return [list [rect poly [expr {$x - $half}] $y [expr {$x + $half}] [dict get $poly y0] $net]]
        }
        if {$y > [dict get $poly y1]} {
            return [list [rect poly [expr {$x - $half}] [dict get $poly y1] [expr {$x + $half}] $y $net]]
        }
    }
    return {}
}

# Area of a union of rectangles
proc draw::union_area {rects} {
    set xs {}
    foreach r $rects {
        lappend xs [lindex $r 0] [lindex $r 2]
    }
    set xs [lsort -real -unique $xs]
    set area 0.0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set a [lindex $xs $i]
        set b [lindex $xs [expr {$i + 1}]]
        set spans {}
        foreach r $rects {
            if {[lindex $r 0] <= $a + 1e-9 && [lindex $r 2] >= $b - 1e-9} {
                lappend spans [list [lindex $r 1] [lindex $r 3]]
            }
        }
        set covered 0.0
        set top -1e9
        foreach span [lsort -real -index 0 $spans] {
            lassign $span low high
            if {$high <= $top} {
                continue
            }
            set covered [expr {$covered + $high - max($low, $top)}]
            set top $high
        }
        set area [expr {$area + $covered * ($b - $a)}]
    }
    return $area
}

# Metal1 islands under the kit's minimum area
proc draw::small_islands {shapes} {
    set rects {}
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1 net
        if {$layer in {m1 ndc pdc pc}} {
            lappend rects [list $x0 $y0 $x1 $y1]
        }
    }
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx0 by0 bx1 by1
            if {$ax0 <= $bx1 + 1e-9 && $bx0 <= $ax1 + 1e-9 && $ay0 <= $by1 + 1e-9 && $by0 <= $ay1 + 1e-9} {
                set ri $i
                while {[lindex $parent $ri] != $ri} { set ri [lindex $parent $ri] }
                set rj $j
                while {[lindex $parent $rj] != $rj} { set rj [lindex $parent $rj] }
                lset parent $rj $ri
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {[lindex $parent $root] != $root} { set root [lindex $parent $root] }
        dict lappend groups $root [lindex $rects $i]
    }
    set small {}
    dict for {root members} $groups {
        set area [union_area $members]
        if {$area < $rules::value(M1_d) - 1e-9} {
            lappend small [list [lindex $members 0] $area]
        }
    }
    return $small
}

# Paint shapes into the current Magic cell
proc draw::paint_all {shapes} {
    foreach layer {nwell psd nsd ndiff pdiff poly m1 ndc pdc pc psc nsc} {
        foreach shape $shapes {
            lassign $shape kind x0 y0 x1 y1
            if {$kind eq $layer} {
                box $x0 $y0 $x1 $y1
                paint $layer
            }
        }
    }
}
