# Cell width tests: unequal fingers that share diffusion, and split-gate columns

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc read_case {cell} {
    return [netlist::read [file join $::root tests/cases/cells/$cell/$cell.spice] $cell]
}

# Fold, order, place and route a netlist as the synthesiser does
proc synthesise {netlist} {
    set ports [dict get $netlist ports]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    set ordered [order::run $fingers $ports]
    lassign [ocs::place_and_route [dict get $ordered candidates] [dict get $ordered uses] $ports] \
        chosen layout result splits
    return [dict create chosen $chosen layout $layout result $result splits $splits]
}

# The plan's break count: in each row, neighbouring fingers share a diffusion when they are in
# adjacent columns and their facing terminals are the same net
proc plan_breaks {columns} {
    set breaks 0
    foreach type {p n} {
        set last ""
        set index 0
        foreach column $columns {
            set finger [dict get $column $type]
            if {$finger ne ""} {
                if {$last ne ""} {
                    lassign $last lastIndex lastRight
                    if {$lastIndex != $index - 1 || $lastRight ne [dict get $finger left]} {
                        incr breaks
                    }
                }
                set last [list $index [dict get $finger right]]
            }
            incr index
        }
    }
    return $breaks
}

# Number of separate diffusion regions of one row
proc islands {layout type} {
    set boxes {}
    foreach diffusion [dict get $layout diffusions] {
        if {[dict get $diffusion type] eq $type} {
            lappend boxes [list [dict get $diffusion x0] [dict get $diffusion y0] \
                [dict get $diffusion x1] [dict get $diffusion y1]]
        }
    }
    set groups {}
    foreach box $boxes {
        set joined [list $box]
        set rest {}
        foreach group $groups {
            set touches 0
            foreach member $group {
                lassign [place::box_gaps $box $member] dx dy
                if {$dx <= 1e-9 && $dy <= 1e-9 && ($dx < -1e-9 || $dy < -1e-9)} {
                    set touches 1
                }
            }
            if {$touches} {
                lappend joined {*}$group
            } else {
                lappend rest $group
            }
        }
        set groups [concat $rest [list $joined]]
    }
    return [llength $groups]
}

# Devices of each split column, P then N
proc split_devices {layout} {
    set result {}
    foreach column [dict get $layout columns] {
        if {[dict exists $column split]} {
            lappend result [list [dict get $column p device] [dict get $column n device]]
        }
    }
    return $result
}

# Unequal fingers sharing diffusion

test widths.inverters_share_supplies {an inverter into a wider one shares VDD and VSS: 0 breaks in 5 sites} -body {
    # end contact, gate A, the contact of VDD and VSS shared by both inverters, gate Y1, end
    # contact: 5 sites; each row holds two fingers of different widths and one diffusion
    set built [synthesise [read_case ocs_case_inv2w]]
    set layout [dict get $built layout]
    list breaks [dict get $built chosen breaks] plan [plan_breaks [dict get $layout columns]] \
        width [dict get $layout width] islands [list p [islands $layout p] n [islands $layout n]]
} -result {breaks 0 plan 0 width 5 islands {p 1 n 1}}

test widths.notch_keeps_act_c_and_gat_d {an uncontacted step between unequal fingers keeps Act_c past one gate and Gat_d from the other} -body {
    # end contact, gate A, gate B one site on (p1 and n1 each join two fingers only), end
    # contact: 4 sites. In each row each finger's own diffusion ends Gat_a/2 + Act_c = 0.295 um
    # from its gate centre, towards the other gate: Act_c (0.230) past its own gate, and
    # 0.48 - 0.065 - 0.295 = 0.120 um, above Gat_d, from the other.
    set built [synthesise [read_case ocs_case_notch]]
    set layout [dict get $built layout]
    set site [place::get site]
    set half [expr {$rules::value(Gat_a) / 2.0}]
    set result [list width [dict get $layout width] breaks [dict get $built chosen breaks]]
    foreach type {p n} {
        set margins {}
        foreach column [dict get $layout columns] x [dict get $layout positions] {
            set finger [dict get $column $type]
            set centre [expr {$site * ($x + 0.5)}]
            foreach diffusion [dict get $layout diffusions] {
                if {[dict get $diffusion finger] ne [dict get $finger id]} {
                    continue
                }
                # the edge that faces the other gate, where the two spans differ
                foreach edge [list [dict get $diffusion x0] [dict get $diffusion x1]] {
                    set distance [expr {abs($edge - $centre)}]
                    if {$distance > $half && $distance < $site - $half} {
                        lappend margins [format %.3f [expr {$distance - $half}]] \
                            [format %.3f [expr {$site - $half - $distance}]]
                    }
                }
            }
        }
        lappend result $type $margins
    }
    lappend result islands [list p [islands $layout p] n [islands $layout n]]
} -result {width 4 breaks 0 p {0.230 0.120 0.230 0.120} n {0.230 0.120 0.230 0.120} islands {p 1 n 1}}

test widths.overhang_just_past {Act_c up to 0.28 um leaves Gat_d to the next gate; one grid step more stops the derivation} -body {
    set saved $rules::value(Act_c)
    set rules::value(Act_c) 0.28
    set at [catch {place::derive}]
    set rules::value(Act_c) 0.285
    set past [catch {place::derive} message]
    set rules::value(Act_c) $saved
    place::derive
    list $at $past $message
} -result {0 1 {a notch between unequal fingers 0.350 um past the gate breaks Gat_d}}

test widths.plan_count_is_reported_count {the break count that ocstrip reports is the plan's on small cells} -body {
    set result {}
    foreach cell {ocs_case_inv2w ocs_case_notch ocs_case_tg190 ocs_case_tg194} {
        set built [synthesise [read_case $cell]]
        lappend result [expr {[dict get $built chosen breaks] == [plan_breaks [dict get $built layout columns]]}]
    }
    set result
} -result {1 1 1 1}

# Split-gate columns

test split.limit_just_past {fingers of 1.90 um in all make a split column and one grid step more does not, in either order} -body {
    set fits {}
    foreach {p n} {1.16 0.74 1.165 0.74 0.96 0.94 0.94 0.96 0.95 0.96} {
        set column [order::make_column [dict create id p device MP g S d M s A w $p] \
            [dict create id n device MN g SN d A s M w $n]]
        lappend fits [expr {$column ne "" && [dict exists $column split]}]
    }
    set fits
} -result {1 0 1 1 0}

test split.tg190_in_one_column {a transmission gate of 1.16 + 0.74 um is drawn in one split column} -body {
    split_devices [dict get [synthesise [read_case ocs_case_tg190]] layout]
} -result {{MP4 MN4}}

test split.tg194_in_two_lone_columns {a transmission gate of 1.20 + 0.74 um is drawn as two lone columns} -body {
    set layout [dict get [synthesise [read_case ocs_case_tg194]] layout]
    set lone {}
    foreach column [dict get $layout columns] {
        foreach type {p n} {
            set finger [dict get $column $type]
            if {$finger ne "" && [dict get $finger device] in {MP4 MN4}} {
                set other [dict get $column [expr {$type eq "p" ? "n" : "p"}]]
                lappend lone [dict get $finger device] [expr {$other eq "" ? "alone" : [dict get $other device]}]
            }
        }
    }
    list [split_devices $layout] [lsort -stride 2 $lone]
} -result {{} {MN4 alone MP4 alone}}

test split.mux2t_gate_pair {ocs_mux2t_1's transmission-gate pair is drawn in two split columns, 13 sites with 0 breaks} -body {
    # six columns (the S inverter, A0 and A1 inverters, the two split columns, the X inverter),
    # and every diffusion boundary is a contacted node, so the width is 2 x 6 + 1 = 13 sites
    set built [synthesise [netlist::read [file join $root cells/ocs_mux2t_1/ocs_mux2t_1.spice] ocs_mux2t_1]]
    set layout [dict get $built layout]
    list [lsort [split_devices $layout]] [dict get $layout width] [dict get $built chosen breaks] \
        [plan_breaks [dict get $layout columns]]
} -result {{{MP4 MN4} {MP5 MN5}} 13 0 0}

test split.drawn_halves_keep_apart {in ocs_mux2t_1 as drawn, the two halves of each split column keep Gat_b in poly and M1_b in Metal1} -body {
    set built [synthesise [netlist::read [file join $root cells/ocs_mux2t_1/ocs_mux2t_1.spice] ocs_mux2t_1]]
    set layout [dict get $built layout]
    set shapes [draw::shapes $layout [route::fill_contacts [dict get $built result] $layout]]
    set site [place::get site]
    set result {}
    foreach column [dict get $layout columns] x [dict get $layout positions] {
        if {![dict exists $column split]} {
            continue
        }
        set centre [expr {$site * ($x + 0.5)}]
        lassign [order::gate_nets $column] upper lower
        foreach {layer rule} {poly Gat_b m1 M1_b} {
            set nearest 1e9
            foreach a $shapes {
                lassign $a aLayer ax0 ay0 ax1 ay1 aNet
                if {$aLayer ne $layer || $aNet ne $upper || $ax1 < $centre - $site / 2 || $ax0 > $centre + $site / 2} {
                    continue
                }
                foreach b $shapes {
                    lassign $b bLayer bx0 by0 bx1 by1 bNet
                    if {$bLayer ne $layer || $bNet ne $lower} {
                        continue
                    }
                    lassign [place::box_gaps [list $ax0 $ay0 $ax1 $ay1] [list $bx0 $by0 $bx1 $by1]] dx dy
                    set nearest [expr {min($nearest, max($dx, $dy))}]
                }
            }
            lappend result [expr {$nearest >= $rules::value($rule) - 1e-9 ? "ok" : "$layer [format %.3f $nearest]"}]
        }
    }
    set result
} -result {ok ok ok ok}

test split.geometry_r13 {in both placements, every split column of widths adding to at most 1.90 um keeps its fingers in their bands, each holding a contact track, and its two contacts Gat_b, Gat_d, Cnt_e and M1_b clear} -body {
    set pad [place::get pad]
    set cut [place::get cut]
    set half [expr {$rules::value(M1_a) / 2.0}]
    set clear [expr {max($pad + $rules::value(Gat_d), $cut + $rules::value(Cnt_e))}]
    set tracks [place::get tracks]
    set checked 0
    set faults {}
    foreach mode {near far} {
        for {set p 30} {$p <= 120} {incr p 2} {
            for {set n 30} {$n <= 96} {incr n 2} {
                set wP [expr {$p / 100.0}]
                set wN [expr {$n / 100.0}]
                if {$wP + $wN > 1.90 + 1e-9} {
                    continue
                }
                incr checked
                if {[catch {place::split_geometry $wP $wN $mode} geometry]} {
                    lappend faults "$mode $wP/$wN: $geometry"
                    continue
                }
                lassign [dict get $geometry n] nLow nHigh
                lassign [dict get $geometry p] pLow pHigh
                set nY [dict get $geometry padn y]
                set pY [dict get $geometry padp y]
                set nTrack [lindex $tracks [dict get $geometry padn track]]
                set pTrack [lindex $tracks [dict get $geometry padp track]]
                set ok [expr {
                    $nLow >= [place::get bands n low] - 1e-9 && $pHigh <= [place::get bands p high] + 1e-9
                    && abs($nHigh - $nLow - $wN) < 1e-6 && abs($pHigh - $pLow - $wP) < 1e-6
                    && $pY - $nY >= 2 * $pad + $rules::value(Gat_b) - 1e-9
                    && $nY - $nHigh >= $clear - 1e-9 && $pLow - $pY >= $clear - 1e-9
                    && [llength [place::contact_tracks [dict get $geometry n]]] > 0
                    && [llength [place::contact_tracks [dict get $geometry p]]] > 0
                    && min($pY, $pTrack) - max($nY, $nTrack) - 2 * $half >= $rules::value(M1_b) - 1e-9}]
                if {!$ok} {
                    lappend faults "$mode $wP/$wN: $geometry"
                }
            }
        }
    }
    list $checked $faults
} -result {2946 {}}

test split.geometry_refuses {widths past 1.90 um, and a finger too narrow for a contact, are refused by name} -body {
    list [catch {place::split_geometry 1.17 0.74} a] $a [catch {place::split_geometry 1.00 0.20} b] $b
} -result {1 {split column fingers of 1.170 and 0.740 um add to more than 1.900 um} 1 {split column fingers of 1.000 and 0.200 um leave no contact track}}

test split.near_tracks {the tracks at or next to a height, at both ends and between} -body {
    # tracks lie at 0.52 to 3.24 um, 0.34 um apart
    list [place::near_tracks 1.54] [place::near_tracks 1.60] [place::near_tracks 0.40] [place::near_tracks 3.50] \
        [catch {place::near_tracks high}]
} -result {3 {3 4} 0 8 1}

# A tried placement for the choice of placements to split
proc tried {misses width splitColumns name} {
    set columns [list [dict create gate A p x n y]]
    if {$splitColumns} {
        set columns [list [dict create gate "" p x n y split 1]]
    }
    return [list $misses $width [dict create columns $columns] $name]
}

test split.choice_other_kind {the placements split are the closest, then the closest of the other kind, in either order of the list} -body {
    set list [list [tried 1 21 1 a] [tried 1 22 1 b] [tried 2 28 0 c] [tried 1 29 0 d]]
    set result {}
    foreach tried [list $list [lreverse $list]] {
        lappend result [lmap item [ocs::split_choice $tried 2] {lindex $item 3}]
    }
    lappend result [lmap item [ocs::split_choice [lrange $list 0 1] 2] {lindex $item 3}]
    lappend result [lmap item [ocs::split_choice $list 1] {lindex $item 3}]
} -result {{a d} {a d} {a b} a}

# Review of the cell width work

test review.split_column_beside_narrow_fingers {a split column of 0.50 and 0.30 um beside 0.30 um fingers is placed in both placements} -body {
    # near: the split N finger holds the track next to the gap as its neighbour does, and far
    # both sit far; before, the split column's fingers held the other track and the step
    # between them overlapped by -0.040 um (near) and 0.000 um (far)
    set text {* clocked inverter of narrow fingers
.subckt cinvmix A CK CKN Y VDD VSS
MP1 p1 A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MP2 Y CKN p1 VDD sg13_lv_pmos w=0.5u l=0.13u
MN2 Y CK n1 VSS sg13_lv_nmos w=0.3u l=0.13u
MN1 n1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
}
    set netlist [read_text $text cinvmix]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    set ordered [order::run $fingers [dict get $netlist ports]]
    set columns [dict get $ordered columns]
    set result [list [llength [split_devices [dict create columns $columns]]]]
    foreach mode {near far} {
        lappend result $mode [catch {place::layout $columns [dict get $ordered uses] {} $mode} message]
    }
    set result
} -result {1 near 0 far 0}

test review.folded_orders_kept_once {the two fingers of a folded device are one order, not two, among the kept candidates} -body {
    set text {* inverter folded into two fingers in each row
.subckt inv4 A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MN1 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
.ends
}
    set netlist [read_text $text inv4]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    set keys {}
    foreach candidate [dict get [order::run $fingers [dict get $netlist ports]] candidates] {
        lappend keys [lmap column [dict get $candidate columns] {
            list [dict get $column p device] [dict get $column p left] [dict get $column n device] [dict get $column n left]
        }]
    }
    expr {[llength $keys] == [llength [lsort -unique $keys]]}
} -result 1

finish_tests
