# ocstrip number and limit tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Give ok when a value is within one part in 1e9 of the expected value
proc near {value expected} {
    if {abs($value - $expected) <= 1e-9 * abs($expected)} {
        return ok
    }
    return "$value, not $expected"
}

# Make one device as the reader returns it
proc device {name type w {ng 1} {m 1}} {
    return [dict create name $name type $type d Y g A s VSS b VSS w $w l 0.13 ng $ng m $m]
}

# Make plain N devices of one finger each
proc plain_devices {count} {
    set devices {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend devices [device M$index n 0.74]
    }
    return $devices
}

# Run a script and count its calls to one command
proc count_calls {command script} {
    set ::calls 0
    trace add execution $command enter count_call
    catch {uplevel 1 $script} message
    trace remove execution $command enter count_call
    return [list $message $::calls]
}

proc count_call {args} {
    incr ::calls
}

# Write a cell with ports A, Y, VDD and VSS around its element lines
proc cell_text {cell lines} {
    return ".subckt $cell A Y VDD VSS\n[join $lines \n]\n.ends\n"
}

set inverter {.subckt inv A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
}

# Accepted numbers

test numbers.micro {1.12u is 1.12 um} -body {
    near [netlist::microns 1.12u] 1.12
} -result ok

test numbers.nano {1120n is 1120 x 1e-3 = 1.12 um} -body {
    near [netlist::microns 1120n] 1.12
} -result ok

test numbers.milli {0.00112m is 0.00112 x 1e3 = 1.12 um} -body {
    near [netlist::microns 0.00112m] 1.12
} -result ok

test numbers.milli_alone {1.12m is milli, so 1.12 x 1e3 = 1120 um} -body {
    near [netlist::microns 1.12m] 1120.0
} -result ok

test numbers.micro_with_unit {1.12um is micro with the unit letter, so 1.12 um} -body {
    near [netlist::microns 1.12um] 1.12
} -result ok

test numbers.milli_with_unit {1.12mm is milli with the unit letter, so 1120 um} -body {
    near [netlist::microns 1.12mm] 1120.0
} -result ok

test numbers.exponent_in_metres {1.12e-6 with no suffix is in metres, so 1.12 um} -body {
    near [netlist::microns 1.12e-6] 1.12
} -result ok

test numbers.bare_metres {1.12 with no suffix is 1.12 m, so 1.12e6 um} -body {
    near [netlist::microns 1.12] 1.12e6
} -result ok

test numbers.mil {1.12mil is 1.12 x 25.4 = 28.448 um} -body {
    near [netlist::microns 1.12mil] 28.448
} -result ok

test numbers.tera {2e-18t is 2e-18 x 1e12 m = 2e-6 m, so 2 um} -body {
    near [netlist::microns 2e-18t] 2.0
} -result ok

test numbers.giga {3e-15g is 3e-15 x 1e9 m = 3e-6 m, so 3 um} -body {
    near [netlist::microns 3e-15g] 3.0
} -result ok

test numbers.mega {4e-12meg is 4e-12 x 1e6 m = 4e-6 m, so 4 um} -body {
    near [netlist::microns 4e-12meg] 4.0
} -result ok

test numbers.kilo {5e-9k is 5e-9 x 1e3 m = 5e-6 m, so 5 um} -body {
    near [netlist::microns 5e-9k] 5.0
} -result ok

test numbers.pico {740000p is 740000 x 1e-12 m = 7.4e-7 m, so 0.74 um} -body {
    near [netlist::microns 740000p] 0.74
} -result ok

test numbers.femto {740000000f is 740000000 x 1e-15 m = 7.4e-7 m, so 0.74 um} -body {
    near [netlist::microns 740000000f] 0.74
} -result ok

test numbers.exponent_and_suffix {1.12e3n is 1120 nm, so 1.12 um} -body {
    near [netlist::microns 1.12e3n] 1.12
} -result ok

test numbers.upper_case {upper case reads as lower case: 1.12U, 1.12UM, 1120N, 1.12MIL, 4E-12MEG} -body {
    lmap {text expected} {1.12U 1.12 1.12UM 1.12 1120N 1.12 1.12MIL 28.448 4E-12MEG 4.0} {
        near [netlist::microns $text] $expected
    }
} -result {ok ok ok ok ok}

test numbers.trailing_point {1.u is 1 um} -body {
    near [netlist::microns 1.u] 1.0
} -result ok

test numbers.leading_point {.5u is 0.5 um} -body {
    near [netlist::microns .5u] 0.5
} -result ok

test numbers.signs {+1.5u is 1.5 um and -0.5u is -0.5 um} -body {
    list [near [netlist::microns +1.5u] 1.5] [near [netlist::microns -0.5u] -0.5]
} -result {ok ok}

test numbers.leading_zero_is_decimal {010u is 10 um, not octal 8} -body {
    near [netlist::microns 010u] 10.0
} -result ok

test numbers.m_and_ng_decimal {m=010 and ng=02 are 10 and 2, not octal} -body {
    set netlist [read_text [cell_text decimal {
        {MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=010 ng=02}
        {MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u}
    }] decimal]
    set device [lindex [dict get $netlist devices] 0]
    list [dict get $device m] [dict get $device ng]
} -result {10 2}

# Refused numbers

test numbers.refuse_x {x is no scale suffix} -body {
    netlist::microns 1.12x
} -returnCodes error -result {unknown suffix 'x' in '1.12x'}

test numbers.refuse_uf {uf is micro with the unit f, which is no length} -body {
    netlist::microns 1.12uf
} -returnCodes error -result {unknown suffix 'uf' in '1.12uf'}

test numbers.refuse_mils {mils is mil followed by more than the unit letter} -body {
    netlist::microns 1.12mils
} -returnCodes error -result {unknown suffix 'mils' in '1.12mils'}

test numbers.refuse_mmm {mmm is milli with two more letters} -body {
    netlist::microns 1.12mmm
} -returnCodes error -result {unknown suffix 'mmm' in '1.12mmm'}

test numbers.refuse_us {us is micro with the unit s, which is no length} -body {
    netlist::microns 1.12us
} -returnCodes error -result {unknown suffix 'us' in '1.12us'}

test numbers.refuse_meter {meter is meg with more letters, not a unit} -body {
    netlist::microns 1.12meter
} -returnCodes error -result {unknown suffix 'meter' in '1.12meter'}

test numbers.refuse_lone_e {an e with no exponent digits is no suffix} -body {
    netlist::microns 1.12e
} -returnCodes error -result {unknown suffix 'e' in '1.12e'}

test numbers.refuse_upper_case {upper case letters are refused in the same way} -body {
    netlist::microns 1.12X
} -returnCodes error -result {unknown suffix 'X' in '1.12X'}

test numbers.refuse_no_digits {a lone point is no number} -body {
    netlist::microns .u
} -returnCodes error -result {bad number '.u'}

test numbers.refuse_out_of_range {1e400u does not fit a double} -body {
    netlist::microns 1e400u
} -returnCodes error -result {number '1e400u' is out of range}

test numbers.refuse_hex_m {m=0x10 is no decimal count} -body {
    read_text [cell_text hex {
        {MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u m=0x10}
        {MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u}
    }] hex
} -returnCodes error -result {line 2: MP1 has m=0x10}

test numbers.refuse_zero_ng {ng=0 is refused} -body {
    read_text [cell_text zero {
        {MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=0}
        {MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u}
    }] zero
} -returnCodes error -result {line 2: MP1 has ng=0}

test numbers.refuse_through_expand {the reader names the line and the device} -body {
    read_text [cell_text suffix {
        {MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u}
        {MN1 Y A VSS VSS sg13_lv_nmos w=1.12x l=0.13u}
    }] suffix
} -returnCodes error -result {line 3: MN1: unknown suffix 'x' in '1.12x'}

# Finger limit

test limit.value {the finger limit is 96} -body {
    set fold::limit
} -result 96

test limit.plain_96 {96 devices of one finger each fold into 96 fingers} -body {
    llength [fold::fingers [plain_devices 96] [place::limits]]
} -result 96

test limit.plain_97 {97 devices of one finger each are refused} -body {
    fold::fingers [plain_devices 97] [place::limits]
} -returnCodes error -result {folding gives 97 fingers, more than the limit of 96, and M1 alone gives 1}

test limit.m_96 {m=96 folds into 96 fingers} -body {
    llength [fold::fingers [list [device MN1 n 0.74 1 96]] [place::limits]]
} -result 96

test limit.m_97 {m=97 is refused} -body {
    fold::fingers [list [device MN1 n 0.74 1 97]] [place::limits]
} -returnCodes error -result {folding gives 97 fingers, more than the limit of 96, and MN1 alone gives 97}

test limit.ng_96 {ng=96 of 96 x 0.74 um folds into 96 fingers} -body {
    llength [fold::fingers [list [device MN1 n [expr {96 * 0.74}] 96]] [place::limits]]
} -result 96

test limit.ng_97 {ng=97 of 97 x 0.74 um is refused} -body {
    fold::fingers [list [device MN1 n [expr {97 * 0.74}] 97]] [place::limits]
} -returnCodes error -result {folding gives 97 fingers, more than the limit of 96, and MN1 alone gives 97}

test limit.m_and_ng_96 {m=8 ng=12 gives 8 x 12 = 96 fingers} -body {
    llength [fold::fingers [list [device MN1 n [expr {12 * 0.74}] 12 8]] [place::limits]]
} -result 96

test limit.m_and_ng_97 {m=2 ng=48 with one more device gives 2 x 48 + 1 = 97 fingers} -body {
    fold::fingers [list [device MN1 n [expr {48 * 0.74}] 48 2] [device MN2 n 0.74]] [place::limits]
} -returnCodes error -result {folding gives 97 fingers, more than the limit of 96, and MN1 alone gives 96}

test limit.width_96 {a width of 96 N rows folds into 96 fingers} -body {
    set row [dict get [place::limits] n]
    llength [fold::fingers [list [device MN1 n [expr {96 * $row}]]] [place::limits]]
} -result 96

test limit.width_97 {a width of 97 N rows is refused} -body {
    set row [dict get [place::limits] n]
    fold::fingers [list [device MN1 n [expr {97 * $row}]]] [place::limits]
} -returnCodes error -result {folding gives 97 fingers, more than the limit of 96, and MN1 alone gives 97}

# With the N row at 0.96 um, w=1.12 gives ceil(1.12e6 / 0.96) = 1166667 fingers
set metresFolds [expr {entier(ceil(1.12e6 / [dict get [place::limits] n] - 1e-9))}]

test limit.width_without_unit {w=1.12 is 1.12e6 um, folded over the N row, and refused before any finger is split} -body {
    set netlist [read_text [cell_text metres {
        {MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u}
        {MN1 Y A VSS VSS sg13_lv_nmos w=1.12 l=0.13u}
    }] metres]
    count_calls fold::split_width {fold::fingers [dict get $netlist devices] [place::limits]}
} -result [list "folding gives [expr {$metresFolds + 1}] fingers, more than the limit of 96, and MN1 alone gives $metresFolds" 0]

# With the P row at 1.2 um, w=200u gives ceil(200 / 1.2) = 167 fingers
set slipFolds [expr {entier(ceil(200.0 / [dict get [place::limits] p] - 1e-9))}]

test limit.width_typing_slip {w=200u, typed for 2.00u, folds past the limit} -body {
    set netlist [read_text [cell_text slip {
        {MP1 Y A VDD VDD sg13_lv_pmos w=200u l=0.13u}
        {MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u}
    }] slip]
    count_calls fold::split_width {fold::fingers [dict get $netlist devices] [place::limits]}
} -result [list "folding gives [expr {$slipFolds + 1}] fingers, more than the limit of 96, and MP1 alone gives $slipFolds" 0]

test limit.huge_m_and_ng {m and ng of 1e30 each are counted, not expanded} -body {
    set huge [expr {10 ** 30}]
    count_calls fold::split_width {fold::fingers [list [device MN1 n 1.0 $huge $huge]] [place::limits]}
} -result [list "folding gives [expr {10 ** 60}] fingers, more than the limit of 96, and MN1 alone gives [expr {10 ** 60}]" 0]

# Duplicate names

test duplicate.device_same_case {MN1 used twice} -body {
    read_text [cell_text twice {
        {MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u}
        {MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u}
        {MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u}
    }] twice
} -returnCodes error -result {line 4: MN1 is named twice, first on line 3}

test duplicate.device_other_case {MN1 and mn1 are one name in SPICE} -body {
    read_text [cell_text case {
        {MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u}
        {MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u}
        {mn1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u}
    }] case
} -returnCodes error -result {line 4: mn1 is named twice, first on line 3 as MN1}

test duplicate.instance {X1 used twice} -body {
    read_text "$inverter[cell_text instances {
        {X1 A Y VDD VSS inv}
        {x1 A Y VDD VSS inv}
    }]" instances
} -returnCodes error -result {line 7: x1 is named twice, first on line 6 as X1}

test duplicate.after_flattening {X1 holding X2 and an X1_X2 both give X1_X2_MN1} -body {
    read_text "$inverter.subckt pair A Y VDD VSS
X2 A Y VDD VSS inv
.ends
[cell_text flat {
        {X1 A Y VDD VSS pair}
        {X1_X2 A Y VDD VSS inv}
    }]" flat
} -returnCodes error -result {line 10: X1_X2 flattens to X1_X2_MP1, a name that line 9 gives already}

test duplicate.port {port A named twice} -body {
    read_text {.subckt port A A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
} port
} -returnCodes error -result {line 1: port A is named twice on .subckt port}

test duplicate.port_other_case {ports A and a are one net in SPICE} -body {
    read_text {.subckt port A Y a VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
} port
} -returnCodes error -result {line 1: port a is named twice on .subckt port}

test duplicate.port_inner {a port named twice on an inner .subckt line} -body {
    read_text "[string map {{inv A Y} {inv A A Y}} $inverter][cell_text outer {{X1 A Y VDD VSS inv}}]" outer
} -returnCodes error -result {line 1: port A is named twice on .subckt inv}

test duplicate.subcircuit {inv defined twice, the second time as INV} -body {
    read_text "$inverter[string map {inv INV} $inverter][cell_text top {{X1 A Y VDD VSS inv}}]" top
} -returnCodes error -result {line 5: .subckt INV is defined twice, first on line 1}

# Expansion limit

# Make a cell of copies instances of inv, with extra device lines
proc copies_text {cell copies {extra {}}} {
    set lines {}
    for {set index 1} {$index <= $copies} {incr index} {
        lappend lines "X$index A Y VDD VSS inv"
    }
    return "$::inverter[cell_text $cell [concat $lines $extra]]"
}

test expand.devices_96 {48 inverters flatten to 96 devices and are read} -body {
    llength [dict get [read_text [copies_text copies96 48] copies96] devices]
} -result 96

test expand.devices_97 {48 inverters and one more device are refused while expanding} -body {
    read_text [copies_text copies97 48 {{MN99 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u}}] copies97
} -returnCodes error -result {copies97 flattens to 97 devices, more than the limit of 96 fingers}

test expand.deep {ten copies of ten copies, sixteen levels deep, give 2 x 10^16 devices and stop before any recursion} -body {
    set text $inverter
    set inner inv
    for {set level 1} {$level <= 16} {incr level} {
        set lines {}
        for {set index 1} {$index <= 10} {incr index} {
            lappend lines "X$index A Y VDD VSS $inner"
        }
        append text [cell_text level$level $lines]
        set inner level$level
    }
    count_calls netlist::expand {read_text $text level16}
} -result {{level16 flattens to 20000000000000000 devices, more than the limit of 96 fingers} 1}

test expand.loop {a subcircuit that holds itself stops at the nesting limit} -body {
    read_text [cell_text loop {{X1 A Y VDD VSS loop}}] loop
} -returnCodes error -result {subcircuit nesting deeper than 16 at loop}

finish_tests
