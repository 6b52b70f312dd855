# Column placement

namespace eval place {
    variable grid
}

proc place::snap_up {value} {
    set step $rules::value(grid)
    return [expr {ceil($value / $step - 1e-6) * $step}]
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

    set grid [dict create site $site pitch $pitch tracks $tracks gateRow $gateRow gateY $gateY \
        bands $bands nudge $nudge steps $steps cut $cut pad $pad enclose $enclose \
        metal [rule M1_a] metalPad [expr {$cut + [rule M1_c1]}] \
        poly [rule Gat_a] endcap [rule Gat_c]]
    return $grid
}

proc place::get {args} {
    variable grid
    return [dict get $grid {*}$args]
}

# Widest finger each row takes
proc place::limits {} {
    return [dict create n [get bands n widest] p [get bands p widest]]
}

# Gate steps needed between two fingers of one row
proc place::steps_between {left leftPosition right rightPosition uses} {
    set net [dict get $left right]
    if {$rightPosition == $leftPosition + 1 && $net eq [dict get $right left]
        && [dict get $left w] == [dict get $right w]} {
        if {[dict get $uses $net] > 2} {
            return [list [get steps contacted] contacted]
        }
        return [list [get steps shared] shared]
    }
    return [list [get steps break] break]
}

# Site index of each gate, from the left
proc place::positions {columns uses {gaps {}}} {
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
                set need [lindex [steps_between $beforeFinger $beforeIndex $finger $index $uses] 0]
                set x [expr {max($x, [lindex $positions $beforeIndex] + $need)}]
            }
            dict set previous $type [list $index $finger]
        }
        if {$index in $gaps} {
            incr x
        }
        lappend positions $x
        incr index
    }
    return $positions
}

proc place::width {positions} {
    return [expr {[lindex $positions end] + 2}]
}

# Vertical extent of a finger's diffusion, covering the most contact tracks next to the gate row
proc place::finger_span {type width} {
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
proc place::layout {columns uses {gaps {}}} {
    set site [get site]
    set positions [positions $columns $uses $gaps]
    set width [width $positions]
    set nudge [get nudge]
    set gates {}
    set diffusions {}
    set contacts {}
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
            set span [finger_span $type [dict get $finger w]]
            set centre [expr {$site * ($x + 0.5)}]

            # left end of this finger
            set leftKind end
            if {$k > 0} {
                lassign [lindex $row [expr {$k - 1}]] beforeIndex beforeX beforeFinger
                set leftKind [lindex [steps_between $beforeFinger $beforeIndex $finger $index $uses] 1]
            }
            if {$leftKind in {end break}} {
                set contactX [expr {$site * ($x - 0.5) + $nudge}]
                lappend contacts [dict create type $type net [dict get $finger left] site [expr {$x - 1}] \
                    x $contactX tracks [contact_tracks $span]]
                set left [expr {$contactX - [get enclose]}]
            } else {
                set left [expr {$site * ($beforeX + 0.5)}]
                if {$leftKind eq "contacted"} {
                    set contactSite [expr {$beforeX + 1}]
                    lappend contacts [dict create type $type net [dict get $finger left] site $contactSite \
                        x [expr {$site * ($contactSite + 0.5)}] tracks [contact_tracks $span]]
                }
            }

            # right end when the next finger does not share it
            set rightKind end
            if {$k < $count - 1} {
                lassign [lindex $row [expr {$k + 1}]] afterIndex afterX afterFinger
                set rightKind [lindex [steps_between $finger $index $afterFinger $afterIndex $uses] 1]
            }
            if {$rightKind in {end break}} {
                set contactX [expr {$site * ($x + 1.5) - $nudge}]
                lappend contacts [dict create type $type net [dict get $finger right] site [expr {$x + 1}] \
                    x $contactX tracks [contact_tracks $span]]
                set right [expr {$contactX + [get enclose]}]
            } else {
                set right $centre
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
        set low [expr {$gateY - $pad}]
        set high [expr {$gateY + $pad}]
        if {[dict exists $gates $index n]} {
            set low [expr {[lindex [dict get $gates $index n span] 0] - [get endcap]}]
        }
        if {[dict exists $gates $index p]} {
            set high [expr {[lindex [dict get $gates $index p span] 1] + [get endcap]}]
        }
        lappend polys [dict create site $x x $centre y0 $low y1 $high net [dict get $column gate]]
        incr index
    }
    return [dict create width $width positions $positions polys $polys diffusions $diffusions \
        contacts $contacts columns $columns]
}
