# Column placement

namespace eval place {
    variable grid
}

proc place::snap_up {value} {
    set step $rules::value(grid)
    return [expr {ceil($value / $step - 1e-6) * $step}]
}

proc place::snap_down {value} {
    set step $rules::value(grid)
    return [expr {floor($value / $step + 1e-6) * $step}]
}

proc place::rule {name} {
    return $rules::value($name)
}

proc place::row {name} {
    return $template::value($name)
}

# Derive the cell grid from the rule table and the row template
proc place::derive {} {
    variable grid
    set site [row site_width]
    set pitch [expr {[rule M1_a] + [rule M1_b]}]
    # the rails are wide metal, so the outer tracks keep M1_e from them
    set first [expr {[row rail_width] / 2.0 + max([rule M1_b], [rule M1_e]) + [rule M1_a] / 2.0}]
    set last [expr {[row row_height] - $first}]
    set tracks {}
    for {set y $first} {$y <= $last + 1e-9} {set y [expr {$y + $pitch}]} {
        lappend tracks [format %.3f [expr {round($y / [rule grid]) * [rule grid]}]]
    }

    # gate row: the track nearest the middle of the gap between the bands
    set middle [expr {([row ndiff_top] + [row pdiff_bottom]) / 2.0}]
    set gateRow 0
    for {set k 0} {$k < [llength $tracks]} {incr k} {
        if {abs([lindex $tracks $k] - $middle) < abs([lindex $tracks $gateRow] - $middle)} {
            set gateRow $k
        }
    }
    set gateY [lindex $tracks $gateRow]
    set cut [expr {[rule Cnt_a] / 2.0}]
    set pad [expr {$cut + [rule Cnt_d]}]
    set nTop [expr {min([row ndiff_top], $gateY - $cut - [rule Cnt_e], $gateY - $pad - [rule Gat_d])}]
    set pBottom [expr {max([row pdiff_bottom], $gateY + $cut + [rule Cnt_e], $gateY + $pad + [rule Gat_d])}]
    set nBottom [row ndiff_bottom]
    set pTop [row pdiff_top]

    # contact tracks of each band and the band centres
    set enclose [expr {$cut + [rule Cnt_c]}]
    foreach {type low high} [list n $nBottom $nTop p $pBottom $pTop] {
        set inside {}
        for {set k 0} {$k < [llength $tracks]} {incr k} {
            set y [lindex $tracks $k]
            if {$y - $enclose >= $low - 1e-9 && $y + $enclose <= $high + 1e-9} {
                lappend inside $k
            }
        }
        if {![llength $inside]} {
            error "no contact track fits the $type band"
        }
        dict set bands $type [dict create low $low high $high tracks $inside]
    }
    foreach type {n p} {
        dict set bands $type widest [expr {[dict get $bands $type high] - [dict get $bands $type low]}]
    }

    # gate steps and the end nudge of a contact that closes an island
    set nudge [snap_up [expr {max(0.0, [row end_space] + $enclose - $site / 2.0,
        ([rule Act_b] + 2.0 * $enclose - $site) / 2.0)}]]
    set steps [dict create \
        shared [expr {int(ceil(([rule Gat_a] + [rule Gat_b]) / $site - 1e-9))}] \
        contacted [expr {max(2, int(ceil(([rule Gat_a] + 2 * [rule Cnt_f] + [rule Cnt_a]) / $site - 1e-9)))}] \
        break 3]
    if {[dict get $steps contacted] != 2} {
        error "a contacted pitch of [dict get $steps contacted] sites does not fit the site-centre contact grid"
    }
    if {$site - $nudge - $cut - [rule Gat_a] / 2.0 < [rule Cnt_f] - 1e-9} {
        error "an end contact nudged by $nudge um breaks Cnt_f"
    }
    if {$pad * 2 + [rule Gat_b] > $site + 1e-9} {
        error "gate pads of neighbouring columns break Gat_b"
    }
    if {[rule M1_a] + 2 * [rule M1_c1] + [rule M1_b] > $site + 1e-9} {
        error "contact pads of neighbouring columns break M1_b"
    }

    # a finger wider than its neighbour keeps Act_c past its gate and Gat_d from the other gate
    set overhang [snap_up [expr {[rule Gat_a] / 2.0 + [rule Act_c]}]]
    if {$site - [rule Gat_a] / 2.0 - $overhang < [rule Gat_d] - 1e-9} {
        error "a notch between unequal fingers [format %.3f $overhang] um past the gate breaks Gat_d"
    }
    if {$site - [rule Gat_a] / 2.0 - $enclose < [rule Gat_d] - 1e-9} {
        error "unequal fingers at a contact break Gat_d"
    }

    # a split column: two gate contacts stacked between fingers set back from the gap (R13)
    set clear [expr {max($pad + [rule Gat_d], $cut + [rule Cnt_e])}]
    set stack [expr {2 * $pad + [rule Gat_b]}]
    set split [dict create clear $clear stack $stack \
        limit [expr {[dict get $bands p high] - [dict get $bands n low] - 2 * $clear - $stack}]]

    # poly channels along the rails, outside the Metal1 tracks: a wire keeps Gat_d from the tie
    # beside its rail, and passes a gate of another net whose poly ends Gat_b from it (L1)
    set half [expr {[rule Gat_a] / 2.0}]
    set channels [dict create \
        low [snap_up [expr {[row tie_sub_top] + [rule Gat_d] + $half}]] \
        high [snap_down [expr {[row tie_well_bottom] - [rule Gat_d] - $half}]] \
        clear [expr {$half + [rule Gat_b] + [rule Gat_c]}]]

    set grid [dict create site $site pitch $pitch tracks $tracks gateRow $gateRow gateY $gateY channels $channels \
        bands $bands nudge $nudge steps $steps cut $cut pad $pad enclose $enclose overhang $overhang split $split \
        metal [rule M1_a] metalPad [expr {$cut + [rule M1_c1]}] \
        poly [rule Gat_a] endcap [rule Gat_c]]
    return $grid
}

proc place::get {args} {
    variable grid
    return [dict get $grid {*}$args]
}

# Height of a poly row: a Metal1 track, or a rail channel below track 0 (row -1) or above the last
proc place::poly_y {k} {
    set tracks [get tracks]
    if {$k < 0} {
        return [get channels low]
    }
    if {$k >= [llength $tracks]} {
        return [get channels high]
    }
    return [lindex $tracks $k]
}

# Whether a rail channel passes a gate column of another net: its finger in the channel's row must
# start at least channels clear above the low channel, or end as far below the high one
proc place::channel_open {type span} {
    lassign $span low high
    if {$type eq "n"} {
        return [expr {$low >= [get channels low] + [get channels clear] - 1e-9}]
    }
    return [expr {$high <= [get channels high] - [get channels clear] + 1e-9}]
}

# Widest finger each row takes
proc place::limits {} {
    return [dict create n [get bands n widest] p [get bands p widest]]
}

# Gate steps needed between two fingers of one row
# An added site splits both rows, so that its column is free of diffusion and poly may cross
# there from rail to rail.
proc place::steps_between {left leftPosition right rightPosition uses {gaps {}}} {
    foreach gap $gaps {
        if {$gap > $leftPosition && $gap <= $rightPosition} {
            return [list [expr {[get steps break] + 1}] break]
        }
    }
    set net [dict get $left right]
    if {$rightPosition == $leftPosition + 1 && $net eq [dict get $right left]} {
        if {[dict get $uses $net] > 2} {
            return [list [get steps contacted] contacted]
        }
        # a split column's gate contacts reach past its fingers, so a neighbour's notch keeps a
        # site away
        if {[dict exists $left split] || [dict exists $right split]} {
            return [list [get steps contacted] spaced]
        }
        return [list [get steps shared] shared]
    }
    return [list [get steps break] break]
}

# Site index of each gate, from the left
proc place::positions {columns uses {gaps {}}} {
    if {![llength $gaps]} {
        return [unsplit_positions $columns $uses]
    }
    set positions {}
    set previous [dict create p {} n {}]
    set index 0
    foreach column $columns {
        set x 1
        if {$index > 0} {
            set x [expr {[lindex $positions end] + [get steps shared]}]
        }
        foreach type {p n} {
            set finger [dict get $column $type]
            if {$finger eq ""} {
                continue
            }
            set before [dict get $previous $type]
            if {$before ne ""} {
                lassign $before beforeIndex beforeFinger
                set need [lindex [steps_between $beforeFinger $beforeIndex $finger $index $uses $gaps] 0]
                set x [expr {max($x, [lindex $positions $beforeIndex] + $need)}]
            }
            dict set previous $type [list $index $finger]
        }
        if {$index in $gaps && $index > 0} {
            set x [expr {max($x, [lindex $positions end] + [get steps break] + 1)}]
        }
        lappend positions $x
        incr index
    }
    return $positions
}

# Site index of each gate with no added sites, as steps_between gives it, for the ordering's score
proc place::unsplit_positions {columns uses} {
    variable grid
    set shared [dict get $grid steps shared]
    set contacted [dict get $grid steps contacted]
    set break [dict get $grid steps break]
    set positions {}
    set pIndex -2
    set nIndex -2
    set x -1
    set index 0
    foreach column $columns {
        set x [expr {$index ? $x + $shared : 1}]
        foreach type {p n} {
            set finger [dict get $column $type]
            if {$finger eq ""} {
                continue
            }
            set beforeIndex [set ${type}Index]
            if {$beforeIndex >= 0} {
                set before [set ${type}Finger]
                set net [dict get $before right]
                if {$index == $beforeIndex + 1 && $net eq [dict get $finger left]} {
                    if {[dict get $uses $net] > 2 || [dict exists $before split] || [dict exists $finger split]} {
                        set need $contacted
                    } else {
                        set need $shared
                    }
                } else {
                    set need $break
                }
                set x [expr {max($x, [lindex $positions $beforeIndex] + $need)}]
            }
            set ${type}Index $index
            set ${type}Finger $finger
        }
        lappend positions $x
        incr index
    }
    return $positions
}

proc place::width {positions} {
    return [expr {[lindex $positions end] + 2}]
}

# The tracks at or next below and above a height
proc place::near_tracks {y} {
    set tracks [get tracks]
    set below ""
    set above ""
    for {set k 0} {$k < [llength $tracks]} {incr k} {
        set track [lindex $tracks $k]
        if {$track <= $y + 1e-9} {
            set below $k
        }
        if {$track >= $y - 1e-9 && $above eq ""} {
            set above $k
        }
    }
    return [lsort -unique -integer [concat $below $above]]
}

# Whether a P and an N finger of different gates fit one split column in either placement
proc place::split_fits {wP wN} {
    return [expr {![catch {split_geometry $wP $wN near}] || ![catch {split_geometry $wP $wN far}]}]
}

# Geometry of a split column: the two finger spans, set back from the gap so that two gate
# contacts fit between them one above the other, and the height and Metal1 track of each contact
# In the near placement the N finger's ceiling is first as high as the P finger allows, so that
# both fingers hold the contact tracks next to the gap as their neighbours do; in the far
# placement both fingers are first placed far, as their neighbours are. The other ceilings
# follow when those leave no contact track.
proc place::split_geometry {wP wN {mode near}} {
    set limit [get split limit]
    set clear [get split clear]
    set stack [get split stack]
    set enclose [get enclose]
    set tracks [get tracks]
    if {$wP + $wN > $limit + 1e-9} {
        error "split column fingers of [format %.3f $wP] and [format %.3f $wN] um add to more than [format %.3f $limit] um"
    }
    set nLow [get bands n low]
    set pHigh [get bands p high]
    set nHigh [get bands n high]
    set pLow [get bands p low]
    set highest [snap_down [expr {min($nHigh, $pHigh - $wP - 2 * $clear - $stack)}]]
    set even [snap_down [expr {min($highest, $nLow + $wN + ($limit - $wP - $wN) / 2.0)}]]
    set lowest [expr {$nLow + $wN}]
    set nSpan ""
    set pSpan ""
    set ceilings [list $highest $even $lowest]
    if {$mode eq "far"} {
        set ceilings [list $lowest $even $highest]
        if {![catch {list [finger_span n $wN far] [finger_span p $wP far]} spans]} {
            lassign $spans nFar pFar
            if {[lindex $pFar 0] - [lindex $nFar 1] >= 2 * $clear + $stack - 1e-9} {
                set nSpan $nFar
                set pSpan $pFar
                set ceilings {}
            }
        }
    }
    foreach ceiling $ceilings {
        set floor [expr {max($pLow, $ceiling + 2 * $clear + $stack)}]

        # N finger: the highest span under the ceiling that holds a contact track
        set nSpan ""
        foreach k [lsort -integer -decreasing [get bands n tracks]] {
            set y [lindex $tracks $k]
            if {$y + $enclose > $ceiling + 1e-9} {
                continue
            }
            set top [expr {min($ceiling, $y - $enclose + $wN)}]
            if {$top - $wN >= $nLow - 1e-9 && $top - $wN <= $y - $enclose + 1e-9 && $top >= $y + $enclose - 1e-9} {
                set nSpan [list [snap_down [expr {$top - $wN}]] [snap_down $top]]
                break
            }
        }
        # P finger: the lowest span above the floor that holds one
        set pSpan ""
        foreach k [lsort -integer [get bands p tracks]] {
            set y [lindex $tracks $k]
            if {$y - $enclose < $floor - 1e-9} {
                continue
            }
            set bottom [expr {max($floor, $y + $enclose - $wP)}]
            if {$bottom + $wP <= $pHigh + 1e-9 && $bottom + $wP >= $y + $enclose - 1e-9 && $bottom <= $y - $enclose + 1e-9} {
                set pSpan [list [snap_up $bottom] [snap_up [expr {$bottom + $wP}]]]
                break
            }
        }
        if {$nSpan ne "" && $pSpan ne ""} {
            break
        }
    }
    if {$nSpan eq "" || $pSpan eq ""} {
        error "split column fingers of [format %.3f $wP] and [format %.3f $wN] um leave no contact track"
    }

    # contact heights: on a track where the room allows, else as close to the fingers as allowed
    set nLowest [expr {[lindex $nSpan 1] + $clear}]
    set pHighest [expr {[lindex $pSpan 0] - $clear}]
    if {$pHighest - $nLowest < $stack - 1e-9} {
        error "split column fingers of [format %.3f $wP] and [format %.3f $wN] um leave no room for two gate contacts"
    }
    set nY $nLowest
    foreach y $tracks {
        if {$y >= $nLowest - 1e-9 && $y <= $pHighest - $stack + 1e-9} {
            set nY $y
            break
        }
    }
    set pY $pHighest
    foreach y [lreverse $tracks] {
        if {$y <= $pHighest + 1e-9 && $y >= $nY + $stack - 1e-9} {
            set pY $y
            break
        }
    }
    # Metal1 tracks: the pair nearest the two contacts whose Metal1, carried from each contact to
    # its track, keeps M1_b
    set half [expr {[rule M1_a] / 2.0}]
    set best ""
    foreach nTrack [near_tracks $nY] {
        foreach pTrack [near_tracks $pY] {
            set nYt [lindex $tracks $nTrack]
            set pYt [lindex $tracks $pTrack]
            set gap [expr {min($pY, $pYt) - max($nY, $nYt) - 2 * $half}]
            set cost [expr {abs($nY - $nYt) + abs($pY - $pYt)}]
            if {$pTrack > $nTrack && $gap >= [rule M1_b] - 1e-9 && ($best eq "" || $cost < [lindex $best 0] - 1e-9)} {
                set best [list $cost $nTrack $pTrack]
            }
        }
    }
    if {$best eq ""} {
        error "split column fingers of [format %.3f $wP] and [format %.3f $wN] um leave no Metal1 tracks for two gate contacts"
    }
    set result [dict create p $pSpan n $nSpan \
        padn [dict create y [format %.3f $nY] track [lindex $best 1]] \
        padp [dict create y [format %.3f $pY] track [lindex $best 2]]]
    return $result
}

# Vertical extent of a finger
# Near: the finger covers the most contact tracks next to the gap. Far: it sits as far from the
# gap as one contact track allows, so that narrow fingers leave the gap's edge free for gate
# contacts and poly.
proc place::finger_span {type width {mode near}} {
    set band [get bands $type]
    set enclose [get enclose]
    set tracks [get tracks]
    set low [dict get $band low]
    set high [dict get $band high]
    if {$width > [dict get $band widest] + 1e-9} {
        error "finger width $width um exceeds the $type row"
    }
    set inside [dict get $band tracks]
    if {$type eq "n"} {
        set inside [lreverse $inside]
    }
    if {$mode eq "far"} {
        set far [lindex $tracks [lindex $inside end]]
        if {2 * $enclose > $width + 1e-9} {
            error "finger width $width um holds no contact"
        }
        if {$type eq "n"} {
            set bottom [expr {max($low, $far + $enclose - $width)}]
            return [list $bottom [expr {$bottom + $width}]]
        }
        set top [expr {min($high, $far - $enclose + $width)}]
        return [list [expr {$top - $width}] $top]
    }
    for {set count [llength $inside]} {$count > 0} {incr count -1} {
        set near [lindex $tracks [lindex $inside 0]]
        set far [lindex $tracks [lindex $inside [expr {$count - 1}]]]
        if {abs($far - $near) + 2 * $enclose <= $width + 1e-9} {
            break
        }
    }
    if {$count == 0} {
        error "finger width $width um holds no contact"
    }
    if {$type eq "n"} {
        set top [expr {min($high, $far - $enclose + $width)}]
        return [list [expr {$top - $width}] $top]
    }
    set bottom [expr {max($low, $far + $enclose - $width)}]
    return [list $bottom [expr {$bottom + $width}]]
}

# Tracks on which a contact fits inside a diffusion span
proc place::contact_tracks {span} {
    lassign $span low high
    set enclose [get enclose]
    set result {}
    set k 0
    foreach y [get tracks] {
        if {$y - $enclose >= $low - 1e-9 && $y + $enclose <= $high + 1e-9} {
            lappend result $k
        }
        incr k
    }
    return $result
}

# Full geometry of an ordered, oriented set of columns
proc place::layout {columns uses {gaps {}} {mode near}} {
    set site [get site]
    set positions [positions $columns $uses $gaps]
    set width [width $positions]
    set nudge [get nudge]
    set gates {}
    set diffusions {}
    set contacts {}

    # finger spans: a split column's from its own geometry, the others' from the placement mode
    set spans [dict create]
    set splits [dict create]
    set index 0
    foreach column $columns {
        if {[dict exists $column split]} {
            set geometry [split_geometry [dict get $column p w] [dict get $column n w] $mode]
            dict set splits $index $geometry
            foreach type {p n} {
                dict set spans $index $type [dict get $geometry $type]
            }
        } else {
            foreach type {p n} {
                set finger [dict get $column $type]
                if {$finger ne ""} {
                    dict set spans $index $type [finger_span $type [dict get $finger w] $mode]
                }
            }
        }
        incr index
    }

    foreach type {p n} {
        set row {}
        set index 0
        foreach column $columns {
            set finger [dict get $column $type]
            if {$finger ne ""} {
                lappend row [list $index [lindex $positions $index] $finger]
            }
            incr index
        }
        set count [llength $row]
        for {set k 0} {$k < $count} {incr k} {
            lassign [lindex $row $k] index x finger
            set span [dict get $spans $index $type]
            set centre [expr {$site * ($x + 0.5)}]

            # left end of this finger
            set leftKind end
            set beforeSpan ""
            if {$k > 0} {
                lassign [lindex $row [expr {$k - 1}]] beforeIndex beforeX beforeFinger
                set leftKind [lindex [steps_between $beforeFinger $beforeIndex $finger $index $uses $gaps] 1]
                set beforeSpan [dict get $spans $beforeIndex $type]
            }
            if {$leftKind in {end break}} {
                set contactX [expr {$site * ($x - 0.5) + $nudge}]
                lappend contacts [dict create type $type net [dict get $finger left] site [expr {$x - 1}] \
                    x $contactX tracks [contact_tracks $span]]
                set left [expr {$contactX - [get enclose]}]
            } else {
                set beforeCentre [expr {$site * ($beforeX + 0.5)}]
                set middleSite [expr {$beforeX + 1}]
                set middle [expr {$site * ($middleSite + 0.5)}]
                if {$leftKind eq "contacted"} {
                    lappend contacts [dict create type $type net [dict get $finger left] site $middleSite \
                        x $middle tracks [lsort -integer -unique [concat [contact_tracks $span] \
                        [contact_tracks $beforeSpan]]]]
                }
                if {$span eq $beforeSpan} {
                    set left $beforeCentre
                } else {
                    # unequal fingers: each keeps its own height past its gate, and the heights
                    # both hold join the two gates
                    set left [expr {$leftKind eq "shared" ? $centre - [get overhang] : $middle - [get enclose]}]
                    set low [expr {max([lindex $span 0], [lindex $beforeSpan 0])}]
                    set high [expr {min([lindex $span 1], [lindex $beforeSpan 1])}]
                    if {$high - $low < [rule Act_a] - 1e-9} {
                        error "fingers [dict get $beforeFinger device] and [dict get $finger device] share net [dict get $finger left] but overlap by [format %.3f [expr {$high - $low}]] um"
                    }
                    lappend diffusions [dict create type $type x0 $beforeCentre x1 $centre y0 $low y1 $high finger ""]
                }
            }

            # right end when the next finger does not share it
            set rightKind end
            if {$k < $count - 1} {
                lassign [lindex $row [expr {$k + 1}]] afterIndex afterX afterFinger
                set rightKind [lindex [steps_between $finger $index $afterFinger $afterIndex $uses $gaps] 1]
            }
            if {$rightKind in {end break}} {
                set contactX [expr {$site * ($x + 1.5) - $nudge}]
                lappend contacts [dict create type $type net [dict get $finger right] site [expr {$x + 1}] \
                    x $contactX tracks [contact_tracks $span]]
                set right [expr {$contactX + [get enclose]}]
            } elseif {[dict get $spans $afterIndex $type] eq $span} {
                set right $centre
            } elseif {$rightKind eq "shared"} {
                set right [expr {$centre + [get overhang]}]
            } else {
                set right [expr {$site * ($x + 1.5) + [get enclose]}]
            }
            lappend diffusions [dict create type $type x0 $left x1 $right y0 [lindex $span 0] y1 [lindex $span 1] \
                finger [dict get $finger id]]
            dict set gates $index $type [dict create span $span finger $finger]
        }
    }

    # poly of each column, from endcap to endcap or to the gate row
    set polys {}
    set gateY [get gateY]
    set pad [get pad]
    set index 0
    foreach column $columns {
        set x [lindex $positions $index]
        set centre [expr {$site * ($x + 0.5)}]
        if {[dict exists $splits $index]} {
            # each half runs from its end cap to its own gate contact
            set geometry [dict get $splits $index]
            lappend polys [dict create site $x key "$x,n" x $centre net [dict get $column n g] \
                y0 [expr {[lindex [dict get $geometry n] 0] - [get endcap]}] y1 [dict get $geometry padn y] \
                pad [dict get $geometry padn]]
            lappend polys [dict create site $x key "$x,p" x $centre net [dict get $column p g] \
                y0 [dict get $geometry padp y] y1 [expr {[lindex [dict get $geometry p] 1] + [get endcap]}] \
                pad [dict get $geometry padp]]
            incr index
            continue
        }
        set low [expr {$gateY - $pad}]
        set high [expr {$gateY + $pad}]
        if {[dict exists $gates $index n]} {
            set low [expr {[lindex [dict get $gates $index n span] 0] - [get endcap]}]
        }
        if {[dict exists $gates $index p]} {
            set high [expr {[lindex [dict get $gates $index p span] 1] + [get endcap]}]
        }
        lappend polys [dict create site $x key $x x $centre y0 $low y1 $high net [dict get $column gate]]
        incr index
    }
    set layout [dict create width $width positions $positions polys $polys diffusions $diffusions \
        contacts $contacts columns $columns mode $mode]
    dict set layout poly [poly_grid $layout]
    return $layout
}

# Gap between two boxes along each axis, negative where they overlap
proc place::box_gaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {max($bx0 - $ax1, $ax0 - $bx1)}] [expr {max($by0 - $ay1, $ay0 - $by1)}]]
}

# Whether two poly boxes of different nets keep Gat_b, by the square measure
proc place::poly_spaced {a b} {
    lassign [box_gaps $a $b] dx dy
    return [expr {$dx >= [rule Gat_b] - 1e-9 || $dy >= [rule Gat_b] - 1e-9}]
}

# Whether a poly box keeps Gat_d from every diffusion
# Both gaps must fall short for a violation, which is the square measure and never looser than
# the Euclidean one of the deck.
proc place::poly_clear {box diffusions} {
    set space [rule Gat_d]
    foreach diffusion $diffusions {
        lassign [box_gaps $box $diffusion] dx dy
        if {$dx < $space - 1e-9 && $dy < $space - 1e-9} {
            return 0
        }
    }
    return 1
}

# Poly resources: contactable nodes, the wires between them, and the gate that owns a column
proc place::poly_grid {layout} {
    set site [get site]
    set tracks [get tracks]
    set pad [get pad]
    set half [expr {[get poly] / 2.0}]
    set width [dict get $layout width]
    set boxes {}
    foreach diffusion [dict get $layout diffusions] {
        lappend boxes [list [dict get $diffusion x0] [dict get $diffusion y0] \
            [dict get $diffusion x1] [dict get $diffusion y1]]
    }
    set gates [dict create]
    set splitSites [dict create]
    foreach poly [dict get $layout polys] {
        if {[dict exists $poly pad]} {
            dict lappend splitSites [dict get $poly site] $poly
        } else {
            dict set gates [dict get $poly site] $poly
        }
    }

    # a split column has one node for each half, at its own contact; a Metal1 node that a contact
    # comes within M1_b of takes only the contact's net, which the drawing joins to the contact,
    # and none where both contacts reach
    set nodes [dict create]
    set terminals [dict create]
    set pads [dict create]
    set contactable [dict create]
    set blocked [dict create]
    set reach [expr {[rule M1_a] + [rule M1_b]}]
    dict for {c halves} $splitSites {
        set x [expr {$site * ($c + 0.5)}]
        foreach poly $halves {
            set y [dict get $poly pad y]
            set k [dict get $poly pad track]
            set net [dict get $poly net]
            set box [list [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]]
            if {![poly_clear $box $boxes]} {
                error "the gate contact of net $net in the split column at site $c is closer than Gat_d to diffusion"
            }
            dict set nodes "p,$c,$k" $net
            dict set contactable "p,$c,$k" 1
            dict set pads "p,$c,$k" $y
            dict set terminals [dict get $poly key] [list "p,$c,$k"]
            set j 0
            foreach other $tracks {
                if {$j != $k && abs($other - $y) < $reach - 1e-9} {
                    set node "m,$c,$j"
                    dict set blocked $node [expr {[dict exists $blocked $node] ? "" : $net}]
                }
                incr j
            }
        }
    }

    # nodes where a wire keeps Gat_d from every diffusion, contactable where a pad does, so that
    # its cut keeps Cnt_e as well; a pad is drawn only where a contact sits
    for {set c 0} {$c < $width} {incr c} {
        if {[dict exists $splitSites $c]} {
            continue
        }
        set x [expr {$site * ($c + 0.5)}]
        set k 0
        foreach y $tracks {
            set wire [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
            if {[poly_clear $wire $boxes]} {
                set owner ""
                if {[dict exists $gates $c]} {
                    # a gate's node outside the gate needs clear poly back to the gate
                    set gate [dict get $gates $c]
                    set owner [dict get $gate net]
                    set y0 [dict get $gate y0]
                    set y1 [dict get $gate y1]
                    set stub [expr {$y < $y0 ? [list $y $y0] : ($y > $y1 ? [list $y1 $y] : {})}]
                    if {[llength $stub] && ![poly_clear [list [expr {$x - $half}] [lindex $stub 0] \
                        [expr {$x + $half}] [lindex $stub 1]] $boxes]} {
                        incr k
                        continue
                    }
                    dict lappend terminals [dict get $gate key] "p,$c,$k"
                }
                dict set nodes "p,$c,$k" $owner
                set box [list [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]]
                if {[poly_clear $box $boxes]} {
                    dict set contactable "p,$c,$k" 1
                }
            }
            incr k
        }
    }

    # rail channels: a node below the first track and one above the last in every column but a
    # split one; another net's gate is passed where its poly ends Gat_b from the wire, and a gate
    # reaches the channel where its poly carried there keeps Gat_d from diffusion
    set rows [llength $tracks]
    set passLow [expr {[get channels low] + $half + [rule Gat_b]}]
    set passHigh [expr {[get channels high] - $half - [rule Gat_b]}]
    for {set c 0} {$c < $width} {incr c} {
        if {[dict exists $splitSites $c]} {
            continue
        }
        set x [expr {$site * ($c + 0.5)}]
        foreach k [list -1 $rows] {
            set y [poly_y $k]
            if {![poly_clear [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]] $boxes]} {
                continue
            }
            set owner ""
            if {[dict exists $gates $c]} {
                set gate [dict get $gates $c]
                set y0 [dict get $gate y0]
                set y1 [dict get $gate y1]
                set passes [expr {$k < 0 ? $y0 >= $passLow - 1e-9 : $y1 <= $passHigh + 1e-9}]
                set stub [expr {$k < 0 ? [list $y $y0] : [list $y1 $y]}]
                set joins [poly_clear [list [expr {$x - $half}] [lindex $stub 0] [expr {$x + $half}] [lindex $stub 1]] $boxes]
                if {!$passes && !$joins} {
                    continue
                }
                if {!$passes} {
                    set owner [dict get $gate net]
                }
                if {$joins} {
                    dict lappend terminals [dict get $gate key] "p,$c,$k"
                }
            }
            dict set nodes "p,$c,$k" $owner
        }
    }

    # wires between neighbouring nodes; a gate column's own poly joins its nodes inside the gate
    set edges {}
    dict for {node owner} $nodes {
        lassign [split $node ,] layer c k
        if {[dict exists $splitSites $c]} {
            continue
        }
        set x [expr {$site * ($c + 0.5)}]
        set y [poly_y $k]
        set up "p,$c,[expr {$k + 1}]"
        if {[dict exists $nodes $up]} {
            set top [poly_y [expr {$k + 1}]]
            set parts [list [list $y $top]]
            if {[dict exists $gates $c]} {
                set y0 [dict get $gates $c y0]
                set y1 [dict get $gates $c y1]
                set parts {}
                if {$y < $y0} {
                    lappend parts [list $y [expr {min($top, $y0)}]]
                }
                if {$top > $y1} {
                    lappend parts [list [expr {max($y, $y1)}] $top]
                }
            }
            set clear 1
            foreach part $parts {
                lassign $part low high
                if {![poly_clear [list [expr {$x - $half}] $low [expr {$x + $half}] $high] $boxes]} {
                    set clear 0
                }
            }
            if {$clear} {
                lappend edges [list $node $up]
            }
        }
        set right "p,[expr {$c + 1}],$k"
        if {[dict exists $nodes $right] && ![dict exists $splitSites [expr {$c + 1}]]} {
            set other [dict get $nodes $right]
            if {$owner eq "" || $other eq "" || $owner eq $other} {
                set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $site + $half}] [expr {$y + $half}]]
                if {[poly_clear $box $boxes]} {
                    lappend edges [list $node $right]
                }
            }
        }
    }

    # a split column's contact joins the nodes beside it by poly: a jog in its own column from the
    # contact to the track, then the track; the jog keeps Gat_b from the column's other contact
    # and both keep Gat_d from diffusion
    dict for {node y} $pads {
        lassign [split $node ,] layer c k
        set owner [dict get $nodes $node]
        set x [expr {$site * ($c + 0.5)}]
        set track [lindex $tracks $k]
        set jog [list [expr {$x - $half}] [expr {min($y, $track) - $half}] [expr {$x + $half}] [expr {max($y, $track) + $half}]]
        set clear [poly_clear $jog $boxes]
        set otherPad ""
        dict for {other otherY} $pads {
            if {$other ne $node && [lindex [split $other ,] 1] == $c} {
                if {![poly_spaced $jog [list [expr {$x - $pad}] [expr {$otherY - $pad}] \
                    [expr {$x + $pad}] [expr {$otherY + $pad}]]]} {
                    set clear 0
                }
                set otherPad [list [expr {$x - $pad}] [expr {$otherY - $pad}] [expr {$x + $pad}] [expr {$otherY + $pad}]]
            }
        }
        if {!$clear} {
            continue
        }
        foreach dc {-1 1} {
            set other "p,[expr {$c + $dc}],$k"
            if {![dict exists $nodes $other] || [dict exists $pads $other]} {
                continue
            }
            if {[dict get $nodes $other] ni [list "" $owner]} {
                continue
            }
            set wire [list [expr {min($x, $x + $dc * $site) - $half}] [expr {$track - $half}] \
                [expr {max($x, $x + $dc * $site) + $half}] [expr {$track + $half}]]
            if {$otherPad ne "" && ![poly_spaced $wire $otherPad]} {
                continue
            }
            if {[poly_clear $wire $boxes]} {
                lappend edges [expr {$dc < 0 ? [list $other $node] : [list $node $other]}]
            }
        }
    }
    return [dict create nodes $nodes contactable $contactable terminals $terminals edges $edges pads $pads \
        blocked $blocked]
}
