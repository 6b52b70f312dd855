# Netlist reader

namespace eval netlist {
    variable models {sg13_lv_nmos n sg13_lv_pmos p}
}

# Scale a SPICE number with its suffix to microns
proc netlist::microns {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "bad number '$text'"
    }

    # Match the whole suffix as a scale with an optional unit letter m, so 1.12m is milli and 1.12mm too
    set lower [string tolower $suffix]
    foreach {scale factor} {t 1e18 g 1e15 meg 1e12 k 1e9 mil 25.4 m 1e3 u 1.0 n 1e-3 p 1e-6 f 1e-9 {} 1e6} {
        if {$lower eq $scale || $lower eq "${scale}m"} {
            # Read the mantissa with scan, because expr takes a leading zero as octal
            set value [expr {[scan $mantissa %f] * $factor}]
            if {abs($value) == Inf} {
                error "number '$text' is out of range"
            }
            return $value
        }
    }
    error "unknown suffix '$suffix' in '$text'"
}

# Join continuation lines and drop comments
proc netlist::logical_lines {text} {
    set lines {}
    set number 0
    foreach raw [split $text "\n"] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s*;.*$} $line {} line
        regsub {\s*\$\s.*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "line $number: continuation with nothing before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Collect subcircuit definitions
proc netlist::subcircuits {text} {
    set result [dict create]
    set defined [dict create]
    set current ""
    foreach entry [logical_lines $text] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                error "line $number: .subckt inside $current"
            }
            if {[llength $words] < 2} {
                error "line $number: .subckt without a name"
            }
            set current [lindex $words 1]
            set key [string tolower $current]
            if {[dict exists $defined $key]} {
                error "line $number: .subckt $current is defined twice, first on line [dict get $defined $key]"
            }
            dict set defined $key $number

            # Compare ports without case, because SPICE joins nets that differ only in case
            set ports {}
            set named [dict create]
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                set key [string tolower $word]
                if {[dict exists $named $key]} {
                    error "line $number: port $word is named twice on .subckt $current"
                }
                dict set named $key 1
                lappend ports $word
            }
            dict set result $current [dict create ports $ports lines {}]
        } elseif {$keyword eq ".ends"} {
            if {$current eq ""} {
                error "line $number: .ends without .subckt"
            }
            set current ""
        } elseif {$current ne ""} {
            dict with result $current {
                lappend lines [list $number $line]
            }
        } elseif {[string index $keyword 0] ne "."} {
            error "line $number: element outside a subcircuit: $line"
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $result
}

# Split one element line into its name, nodes, model and parameters
proc netlist::parse {number line} {
    set words [regexp -all -inline {\S+} $line]
    set element [lindex $words 0]
    set kind [string tolower [string index $element 0]]
    if {$kind ni {m x}} {
        error "line $number: element $element is not a MOSFET or a subcircuit"
    }
    set nodes {}
    set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            error "line $number: node $word after parameters"
        } else {
            lappend nodes $word
        }
    }
    return [dict create element $element nodes [lrange $nodes 0 end-1] model [lindex $nodes end] params $params]
}

# Count the devices a subcircuit flattens to, keeping each count in counts
proc netlist::device_count {subcircuits name depth countsName} {
    variable models
    upvar 1 $countsName counts
    if {[dict exists $counts $name]} {
        return [dict get $counts $name]
    }
    if {$depth > 16} {
        error "subcircuit nesting deeper than 16 at $name"
    }
    set total 0
    foreach entry [dict get $subcircuits $name lines] {
        lassign $entry number line
        if {[string index $line 0] eq "."} {
            continue
        }
        set model [dict get [parse $number $line] model]
        if {[dict exists $models $model]} {
            incr total
        } elseif {[dict exists $subcircuits $model]} {
            incr total [device_count $subcircuits $model [expr {$depth + 1}] counts]
        }
    }
    dict set counts $name $total
    return $total
}

# Expand one subcircuit into flat devices
proc netlist::expand {subcircuits name prefix mapping depth} {
    variable models
    if {$depth > 16} {
        error "subcircuit nesting deeper than 16 at $name"
    }

    # Count the flat devices before expanding, because every device makes at least one finger
    # and a few levels of copies can flatten to more devices than memory holds
    if {$depth == 0} {
        set counts [dict create]
        set total [device_count $subcircuits $name 0 counts]
        if {$total > $::fold::limit} {
            error "$name flattens to $total devices, more than the limit of $::fold::limit fingers"
        }
    }

    set devices {}
    set names [dict create]
    set flat [dict create]
    foreach entry [dict get $subcircuits $name lines] {
        lassign $entry number line
        if {[string index $line 0] eq "."} {
            continue
        }
        set parsed [parse $number $line]
        dict with parsed {}

        # Compare element names without case, as SPICE does
        set key [string tolower $element]
        if {[dict exists $names $key]} {
            lassign [dict get $names $key] earlierLine earlierName
            set detail ""
            if {$earlierName ne $element} {
                set detail " as $earlierName"
            }
            error "line $number: $element is named twice, first on line $earlierLine$detail"
        }
        dict set names $key [list $number $element]

        set local [list]
        foreach node $nodes {
            lappend local [netlist::map_net $node $prefix $mapping]
        }
        set instance "$prefix$element"
        if {[dict exists $models $model]} {
            if {[llength $local] != 4} {
                error "line $number: $element has [llength $local] terminals, not 4"
            }
            foreach key {w l} {
                if {![dict exists $params $key]} {
                    error "line $number: $element has no $key"
                }
            }
            set device [dict create name $instance type [dict get $models $model] model $model]
            foreach terminal {d g s b} node $local {
                dict set device $terminal $node
            }
            if {[catch {
                dict set device w [microns [dict get $params w]]
                dict set device l [microns [dict get $params l]]
            } message]} {
                error "line $number: $element: $message"
            }
            foreach key {ng m} {
                set value 1
                if {[dict exists $params $key]} {
                    set value [dict get $params $key]
                }
                # Keep only decimal digits, because Tcl reads 010 as octal and takes 0x10
                if {![regexp {^0*([1-9][0-9]*)$} $value -> digits]} {
                    error "line $number: $element has $key=$value"
                }
                dict set device $key $digits
            }
            set made [list $device]
        } elseif {[dict exists $subcircuits $model]} {
            if {[dict size $params]} {
                error "line $number: $element sets [join [dict keys $params] {, }] on subcircuit $model, which ocstrip does not apply"
            }
            set ports [dict get $subcircuits $model ports]
            if {[llength $ports] != [llength $local]} {
                error "line $number: $element connects [llength $local] nets to $model, which has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $local {
                dict set inner $port $net
            }
            set made [expand $subcircuits $model "${instance}_" $inner [expr {$depth + 1}]]

            # keep the top-level instance as a block for the ordering, under its own device names
            # Its kind holds, for each port, the first port on the same net, because only instances
            # wired alike can take one order.
            if {$depth == 0} {
                set tagged {}
                set head [string length "${instance}_"]
                set wiring [lmap net $local {lsearch -exact $local $net}]
                foreach device $made {
                    dict set device block $instance
                    dict set device kind [list $model $wiring]
                    dict set device local [string range [dict get $device name] $head end]
                    lappend tagged $device
                }
                set made $tagged
            }
        } else {
            error "line $number: unknown model $model in $element"
        }

        # Check flattened names at the top, where X1 holding X2 and an X1_X2 can both give X1_X2_MN1
        if {$depth == 0} {
            foreach device $made {
                set key [string tolower [dict get $device name]]
                if {[dict exists $flat $key]} {
                    error "line $number: $element flattens to [dict get $device name], a name that line [dict get $flat $key] gives already"
                }
                dict set flat $key $number
            }
        }
        lappend devices {*}$made
    }
    return $devices
}

# Name a net as seen from the top
proc netlist::map_net {node prefix mapping} {
    if {[dict exists $mapping $node]} {
        return [dict get $mapping $node]
    }
    if {$prefix eq ""} {
        return $node
    }
    return "$prefix$node"
}

# Read and check one cell
proc netlist::read {path cell} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    # Refuse binary data here, so that no message quotes it
    if {[string first \x00 $text] >= 0} {
        error "$path is not a text file"
    }

    set subcircuits [subcircuits $text]
    if {![dict exists $subcircuits $cell]} {
        error "$path has no .subckt $cell"
    }
    set ports [dict get $subcircuits $cell ports]
    if {![llength $ports]} {
        error "$cell has no ports"
    }
    set mapping [dict create]
    foreach port $ports {
        dict set mapping $port $port
    }
    set devices [expand $subcircuits $cell "" $mapping 0]
    if {![llength $devices]} {
        error "$cell has no devices"
    }
    check $ports $devices
    return [dict create cell $cell ports $ports devices $devices]
}

# Reject what the synthesiser cannot draw
proc netlist::check {ports devices} {
    set minimum $rules::value(Act_a)
    set contacted [expr {$rules::value(Cnt_a) + 2 * $rules::value(Cnt_c)}]
    set length $rules::value(Gat_a)
    set diffusion [dict create]
    set seen [dict create]
    foreach device $devices {
        set name [dict get $device name]
        if {[dict get $device w] < $minimum - 1e-9} {
            error "$name: width [dict get $device w] um is below the kit's minimum of $minimum um"
        }
        set finger [expr {[dict get $device w] / [dict get $device ng]}]
        if {$finger < $contacted - 1e-9} {
            error "$name: finger width [format %.3f $finger] um is below [format %.3f $contacted] um, the narrowest diffusion that holds a contact"
        }
        if {abs([dict get $device l] - $length) > 1e-9} {
            error "$name: length [dict get $device l] um is not the drawn length of $length um"
        }
        set bulk [expr {[dict get $device type] eq "n" ? "VSS" : "VDD"}]
        if {[dict get $device b] ne $bulk} {
            error "$name: bulk is [dict get $device b], not $bulk"
        }
        foreach terminal {d s} {
            dict set diffusion [dict get $device $terminal] 1
        }
        foreach terminal {d g s b} {
            dict set seen [dict get $device $terminal] 1
        }
    }
    foreach device $devices {
        set gate [dict get $device g]
        if {![dict exists $diffusion $gate] && $gate ni $ports} {
            error "[dict get $device name]: gate net $gate floats"
        }
    }

    foreach port $ports {
        if {![dict exists $seen $port]} {
            error "port $port has no device"
        }
    }
    foreach supply {VDD VSS} {
        if {$supply ni $ports} {
            error "port $supply is missing"
        }
    }

    # a source or drain on a net that nothing else meets has no route to draw
    set uses [dict create]
    foreach device $devices {
        foreach terminal {d g s} {
            dict incr uses [dict get $device $terminal]
        }
    }
    foreach device $devices {
        foreach terminal {d s} name {drain source} {
            set net [dict get $device $terminal]
            if {[dict get $uses $net] == 1 && $net ni $ports} {
                error "[dict get $device name]: $name net $net meets no other terminal or port"
            }
        }
    }
}
