# Finger folding

namespace eval fold {}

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
    set grid $rules::value(grid)
    set result {}
    set serial 0
    foreach device $devices {
        set type [dict get $device type]
        set limit [dict get $limits $type]
        set each [expr {[dict get $device w] / [dict get $device ng]}]
        set copies [expr {[dict get $device m] * [dict get $device ng]}]
        set count [expr {int(ceil($each / $limit - 1e-9))}]
        foreach copy [lrepeat $copies x] {
            foreach width [split_width $each $count $grid] {
                lappend result [dict create id f[incr serial] device [dict get $device name] \
                    type $type d [dict get $device d] g [dict get $device g] \
                    s [dict get $device s] w $width]
            }
        }
    }
    return $result
}
