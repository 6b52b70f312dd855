# ocstrip cell synthesiser

namespace eval ocs {
    variable least_splits 16
    variable splits 16
    variable split_passes 30
    variable rounds 6
    variable attempts 2
    variable stage start
}

proc ocs::source_all {root} {
    foreach file {tech/rules.tcl tech/template.tcl ocstrip/netlist.tcl ocstrip/fold.tcl
        ocstrip/order.tcl ocstrip/place.tcl ocstrip/route.tcl ocstrip/draw.tcl ocstrip/write.tcl} {
        uplevel #0 [list source [file join $root $file]]
    }
}

# Split count and split negotiation passes for a cell
# Up to 30 fingers a split placement negotiates as an unsplit one does; above that it takes five
# passes for every three fingers, because a large cell that still shares a few nodes after its
# splits often clears them in later passes.
proc ocs::scale_splits {fingers} {
    variable least_splits
    variable splits
    variable split_passes
    set splits [expr {max($least_splits, 2 * $fingers / 5)}]
    set split_passes [expr {$fingers > 30 ? 5 * $fingers / 3 : $route::passes}]
    return [list $splits $split_passes]
}

# Route a split placement with the cell's split passes
proc ocs::route_split {layout ports where} {
    variable split_passes
    set saved [list $route::passes $route::most $route::stall]
    set route::passes $split_passes
    set route::most [expr {2 * $split_passes}]
    set route::stall [expr {max($route::stall, $split_passes / 5)}]
    set code [catch {route_one $layout $ports $where} result options]
    lassign $saved route::passes route::most route::stall
    return -options $options $result
}

proc ocs::in_stage {name script} {
    variable stage
    set stage $name
    uplevel 1 $script
}

# Port directions: outputs reach a diffusion
proc ocs::directions {ports devices} {
    set result [dict create]
    foreach port $ports {
        dict set result $port input
    }
    foreach device $devices {
        foreach terminal {d s} {
            set net [dict get $device $terminal]
            if {[dict exists $result $net]} {
                dict set result $net output
            }
        }
    }
    return $result
}

# Place and route the candidate orders in each finger placement, then split the closest one
# An order that fails is replaced by the next before any site is added, because a site added
# beside a joined output gives no track. A split adds a site where neither row has diffusion,
# so that poly can carry a net under the Metal1 of others there.
proc ocs::place_and_route {candidates uses ports} {
    variable splits
    variable rounds
    variable attempts
    route::reset
    set tried {}
    set unplaced ""
    set routed ""
    # each order in both placements before the next, so that a narrower order placed far comes
    # before a wider one placed near
    # Once one routes, only narrower orders are tried after it, and the narrowest that routes is
    # kept, because the ranking puts fewer breaks first and the best order without split columns
    # second whatever its width.
    set index 0
    foreach candidate $candidates {
        incr index
        if {([llength $tried] || $routed ne "") && $route::visits > $route::budget / 2} {
            break
        }
        if {$routed ne "" && [lindex [dict get $candidate score] 2] >= [dict get [lindex $routed 1] width]} {
            continue
        }
        foreach mode {near far} {

            # keep half of the grid visits for the splits
            if {([llength $tried] || $routed ne "") && $route::visits > $route::budget / 2} {
                break
            }
            # a placement whose geometry breaks a rule is passed over like one that does not route
            if {[catch {place::layout [dict get $candidate columns] $uses {} $mode} layout]} {
                set unplaced "order $index, $mode fingers: $layout"
                continue
            }
            # a narrower try that runs out of grid visits leaves the order that routed
            if {[catch {route_one $layout $ports "order $index of [llength $candidates], $mode fingers"} result options]} {
                if {$routed ne ""} {
                    return $routed
                }
                return -options $options $result
            }
            if {[dict get $result ok]} {
                if {$routed eq "" || [dict get $layout width] < [dict get [lindex $routed 1] width]} {
                    set routed [list $candidate $layout $result 0]
                }
                break
            }
            set misses [expr {[dict get $result failed] eq "" ? [llength [dict get $result congested]] : 1000}]
            lappend tried [list $misses [dict get $layout width] $candidate $mode $layout $result $index]
        }
    }
    if {$routed ne ""} {
        return $routed
    }

    if {![llength $tried]} {
        error "no order could be placed; last, $unplaced"
    }

    # split the closest placements in turn
    set chosen [split_choice $tried $attempts]
    foreach closest $chosen {
        lassign $closest misses width candidate mode layout result index
        set gaps {}
        for {set round 1} {$round <= $rounds} {incr round} {
            set added [split_at $layout $result $gaps $splits]
            if {![llength $added]} {
                break
            }
            lappend gaps {*}$added
            if {[catch {place::layout [dict get $candidate columns] $uses $gaps $mode} layout]} {
                set unplaced "order $index, $mode fingers, [llength $gaps] splits: $layout"
                break
            }
            set result [route_split $layout $ports "order $index, $mode fingers, [llength $gaps] splits"]
            if {[dict get $result ok]} {
                return [list $candidate $layout $result [llength $gaps]]
            }
        }
    }
    if {[dict get $result failed] ne ""} {
        set detail "net [dict get $result failed] found no path"
    } else {
        set count [llength [dict get $result congested]]
        set detail "$count [expr {$count == 1 ? "node" : "nodes"}] shared"
    }
    error "routing failed in [count [llength $tried] placement] unsplit of [count [llength $candidates] order], and last for order $index, $mode fingers, with [count [llength $gaps] split] after [count [dict get $result passes] pass] ($detail)"
}

# Placements to split, from those tried unsplit: the one with the fewest shared nodes, then the
# narrowest, and next the closest of the other kind, with or without split columns, since the
# two kinds fail in different ways
# Each tried entry starts with its count of shared nodes, its width and its candidate order.
proc ocs::split_choice {tried attempts} {
    # sort by width, then stably by shared nodes, so that the count of shared nodes comes first
    set sorted [lsort -integer -index 0 [lsort -integer -index 1 $tried]]
    set chosen [lrange $sorted 0 0]
    set kind [has_split [lindex $sorted 0 2]]
    foreach item [lrange $sorted 1 end] {
        if {[llength $chosen] < $attempts && [has_split [lindex $item 2]] != $kind} {
            lappend chosen $item
            break
        }
    }
    foreach item [lrange $sorted 1 end] {
        if {[llength $chosen] >= $attempts} {
            break
        }
        if {$item ni $chosen} {
            lappend chosen $item
        }
    }
    return $chosen
}

# Whether a candidate order holds a split column
proc ocs::has_split {candidate} {
    foreach column [dict get $candidate columns] {
        if {[dict exists $column split]} {
            return 1
        }
    }
    return 0
}

proc ocs::count {number word} {
    if {$number == 1} {
        return "1 $word"
    }
    return "$number [expr {$word eq "pass" ? "passes" : "${word}s"}]"
}

proc ocs::route_one {layout ports where} {
    if {[catch {route::run $layout $ports} result options]} {
        return -options $options "$result, on $where"
    }
    return $result
}

# Boundaries to split: for each congested node the free one nearest to it, within the limit
proc ocs::split_at {layout result gaps limit} {
    set positions [dict get $layout positions]
    set sites {}
    foreach node [dict get $result congested] {
        lappend sites [lindex [split $node ,] 1]
    }
    if {![llength $sites] && [dict get $result failed] ne ""} {
        lappend sites [lindex $positions [expr {[llength $positions] / 2}]]
    }
    set added {}
    foreach site [lsort -integer $sites] {
        if {[llength $gaps] + [llength $added] >= $limit} {
            break
        }
        set best ""
        for {set index 1} {$index < [llength $positions]} {incr index} {
            if {$index in $gaps || $index in $added} {
                continue
            }
            set middle [expr {([lindex $positions [expr {$index - 1}]] + [lindex $positions $index]) / 2.0}]
            set distance [expr {abs($middle - $site)}]
            if {$best eq "" || $distance < [lindex $best 0]} {
                set best [list $distance $index]
            }
        }
        if {$best ne ""} {
            lappend added [lindex $best 1]
        }
    }
    return $added
}

# Build one cell from its netlist into the build folder
proc ocs::run {root cell netlistPath buildDir} {
    set buildDir [file normalize $buildDir]
    source_all $root
    set grid [place::derive]

    in_stage netlist {
        set netlist [netlist::read $netlistPath $cell]
    }
    set ports [dict get $netlist ports]
    set devices [dict get $netlist devices]
    in_stage fold {
        set fingers [fold::fingers $devices [place::limits]]
    }
    in_stage order {
        set ordered [order::run $fingers $ports]
    }
    in_stage route {
        scale_splits [llength $fingers]
        route::scale [llength $fingers]
        lassign [place_and_route [dict get $ordered candidates] [dict get $ordered uses] $ports] chosen layout result splits
        set result [route::fill_contacts $result $layout]
    }
    in_stage draw {
        set shapes [draw::shapes $layout $result]
        set small [draw::small_islands $shapes]
        if {[llength $small]} {
            error "Metal1 island at [lindex $small 0 0] has [format %.4f [lindex $small 0 1]] um2, under M1_d"
        }
    }

    in_stage write {
        set temp [file join $buildDir tmp ocstrip.$cell]
        file delete -force $temp
        file mkdir $temp
        set width [dict get $layout width]
        set here [pwd]
        cd $temp
        load $cell -silent
        draw::paint_all $shapes
        write::ports $ports $width [dict get $result routes] [directions $ports $devices]
        property FIXED_BBOX "0 0 [expr {$width * $template::value(site_width)}] $template::value(row_height)"
        property LEFsite CoreSite
        property LEFclass CORE
        property LEFsymmetry "X Y"
        save $cell
        write::patch_mag [file join $temp $cell.mag] $width
        flush $cell
        gds write $cell.gds
        lef write $cell
        write::patch_lef [file join $temp $cell.lef]
        cd $here

        set order {}
        set splitColumns 0
        foreach column [dict get $layout columns] x [dict get $layout positions] {
            if {[dict exists $column split]} {
                set line "site $x gates [order::gate_nets $column]"
                incr splitColumns
            } else {
                set line "site $x gate [dict get $column gate]"
            }
            foreach type {p n} {
                set finger [dict get $column $type]
                if {$finger ne ""} {
                    append line " $type [dict get $finger device] [dict get $finger left]|[dict get $finger right]"
                }
            }
            lappend order $line
        }
        write::report [file join $temp $cell.order] [dict create cell $cell \
            transistors [llength $devices] fingers [llength $fingers] \
            columns [llength [dict get $layout columns]] split_columns $splitColumns breaks [dict get $chosen breaks] \
            width_sites $width routing_passes [dict get $result passes] splits $splits \
            fingers_placed [dict get $layout mode] \
            grid_visits "$route::visits of $route::budget" order $order]

        foreach {name folder} {mag mag gds gds lef lef order report} {
            if {![file exists [file join $temp $cell.$name]]} {
                error "Magic wrote no $cell.$name"
            }
        }
        foreach {name folder} {mag mag gds gds lef lef order report} {
            file mkdir [file join $buildDir $folder]
            file rename -force [file join $temp $cell.$name] [file join $buildDir $folder $cell.$name]
        }
        file delete -force $temp
        catch {file delete [file join $buildDir tmp]}
    }
    puts "ocstrip: $cell: [llength $devices] transistors, [dict get $chosen breaks] breaks, $width sites, [dict get $result passes] routing passes"
}

# Entry from Magic: ocs_args holds cell, netlist and build folder
if {[info exists ocs_args]} {
    lassign $ocs_args ocsCell ocsNetlist ocsBuild
    set ocsRoot [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {ocs::run $ocsRoot $ocsCell $ocsNetlist $ocsBuild} message]} {
        puts stderr "ocstrip: $ocsCell: $ocs::stage: $message"
        if {[info exists ::env(OCS_DEBUG)]} {puts stderr $::errorInfo}
        # drop this cell's views from an earlier run too, so that none outlives a failed build
        catch {file delete -force [file join $ocsBuild tmp ocstrip.$ocsCell]}
        foreach {folder extension} {mag mag gds gds lef lef report order} {
            catch {file delete [file join $ocsBuild $folder $ocsCell.$extension]}
        }
        exit 1
    }
    quit -noprompt
}
