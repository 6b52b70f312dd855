# Finger folding

# The largest planned cells are 4-2 compressors of about 64 transistors, and the kit's largest
# netlist (sg13g2_sdfrbp_2) folds into 50 fingers. A limit of 96 leaves room for both and stops a
# slip in a width or in m before the ordering, which would otherwise run for many minutes.
namespace eval fold {
    variable limit 96
}

# Split a width into count parts on the layout grid
proc fold::split_width {width count grid} {
    set total [expr {round($width / $grid)}]
    set base [expr {$total / $count}]
    set extra [expr {$total % $count}]
    set parts {}
    for {set index 0} {$index < $count} {incr index} {
        set steps [expr {$base + ($index < $extra ? 1 : 0)}]
        lappend parts [expr {$steps * $grid}]
    }
    return $parts
}

# Expand m and ng, then fold fingers wider than the row allows
proc fold::fingers {devices limits} {
    variable limit
    set grid $rules::value(grid)

    # Count the fingers before building any, because a width in metres or a large m would
    # otherwise build a list of millions. Tcl integers do not overflow, so the product is exact.
    set total 0
    set largest 0
    set largestDevice ""
    set plans {}
    foreach device $devices {
        set widest [dict get $limits [dict get $device type]]
        set each [expr {double([dict get $device w]) / [dict get $device ng]}]
        set folds [expr {max(1, entier(ceil($each / $widest - 1e-9)))}]
        set count [expr {[dict get $device m] * [dict get $device ng] * $folds}]
        incr total $count
        if {$count > $largest} {
            set largest $count
            set largestDevice [dict get $device name]
        }
        lappend plans $each $folds
    }
    if {$total > $limit} {
        error "folding gives $total fingers, more than the limit of $limit, and $largestDevice alone gives $largest"
    }

    set result {}
    set serial 0
    foreach device $devices {each folds} $plans {
        set type [dict get $device type]
        set copies [expr {[dict get $device m] * [dict get $device ng]}]
        foreach copy [lrepeat $copies x] {
            foreach width [split_width $each $folds $grid] {
                set finger [dict create id f[incr serial] device [dict get $device name] \
                    type $type d [dict get $device d] g [dict get $device g] \
                    s [dict get $device s] w $width]
                foreach key {block kind local} {
                    if {[dict exists $device $key]} {
                        dict set finger $key [dict get $device $key]
                    }
                }
                lappend result $finger
            }
        }
    }
    return $result
}
