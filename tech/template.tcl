# Row template, 3.78 um
namespace eval template {}
set template::value(row_height) 3.78
set template::value(site_width) 0.48
set template::value(rail_width) 0.44
set template::value(nwell_bottom) 1.75
set template::value(nwell_top) 4.17
set template::value(nwell_side) 0.24
set template::value(psd_bottom) 1.76
set template::value(psd_top) 3.60
set template::value(psd_side) 0.07
set template::value(psd_tie_bottom) -0.18
set template::value(psd_tie_top) 0.18
set template::value(tie_sub_bottom) -0.15
set template::value(tie_sub_top) 0.15
set template::value(tie_well_bottom) 3.63
set template::value(tie_well_top) 3.93
set template::value(end_space) 0.105
set template::value(pin_pitch) 0.48
set template::value(pin_offset) 0.0

# Band edges: the template edge each rule is measured from, and the rules that add up
# A finger may fill its band, so its gate and its poly end cap reach the band edge.
set template::bounds {
    ndiff_bottom above {
        tie_sub_top Act_b
        tie_sub_top {Gat_c Gat_d}
        psd_tie_top pSD_j
        psd_tie_top pSD_d
    }
    ndiff_top below {
        nwell_bottom NW_d
        psd_bottom pSD_j
        psd_bottom pSD_d
    }
    pdiff_bottom above {
        nwell_bottom NW_c
        psd_bottom pSD_i
        psd_bottom pSD_c
    }
    pdiff_top below {
        psd_top pSD_i
        psd_top pSD_c
        tie_well_bottom Act_b
        tie_well_bottom {Gat_c Gat_d}
    }
}

# Derive each band edge as the tightest of its bounds, on the layout grid
proc template::derive_bands {} {
    variable value
    variable bounds
    variable binding
    if {![info exists rules::value(grid)]} {
        error "the rule table has no grid entry; source tech/rules.tcl before tech/template.tcl"
    }
    set grid $rules::value(grid)
    foreach {edge sense terms} $bounds {
        set best ""
        foreach {from names} $terms {
            set space 0.0
            foreach name $names {
                if {![info exists rules::value($name)]} {
                    error "the rule table has no entry $name, which bounds $edge"
                }
                set space [expr {$space + $rules::value($name)}]
            }
            if {$sense eq "above"} {
                set limit [expr {ceil(($value($from) + $space) / $grid - 1e-6) * $grid}]
                set tighter [expr {$best eq "" || $limit > $best + 1e-9}]
            } else {
                set limit [expr {floor(($value($from) - $space) / $grid + 1e-6) * $grid}]
                set tighter [expr {$best eq "" || $limit < $best - 1e-9}]
            }
            if {$tighter} {
                set best $limit
                set binding($edge) [join $names +]
            }
        }
        set value($edge) [format %.3f $best]
    }
}
template::derive_bands
