# ocstrip unit tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Describe each device by name, type, terminals and size
proc device_lines {netlist} {
    set lines {}
    foreach device [dict get $netlist devices] {
        lappend lines [format "%s %s %s %s %s %s w=%.3f l=%.3f" [dict get $device name] [dict get $device type] \
            [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b] \
            [dict get $device w] [dict get $device l]]
    }
    return $lines
}

# Make a hand-made finger or column
proc finger {id type gate d s {w 0.74}} {
    return [dict create id $id device $id type $type d $d g $gate s $s w $w]
}

proc column {gate p n} {
    return [dict create gate $gate p $p n $n]
}

# Give a finger fixed left and right terminals
proc sided {finger left right} {
    return [dict replace $finger left $left right $right]
}

# Run netlist text through fold, order and place
proc build {text cell} {
    set netlist [read_text $text $cell]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    set ordered [order::run $fingers [dict get $netlist ports]]
    set layout [place::layout [dict get $ordered columns] [dict get $ordered uses]]
    return [dict create netlist $netlist fingers $fingers ordered $ordered layout $layout]
}

proc format_all {values} {
    return [lmap value $values {format %.3f $value}]
}

set inverter {* inverter
.subckt inv A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
}


set chain {* three inverters in a row
.subckt chain A Y VDD VSS
MP1 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 n2 n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 n2 n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 Y n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 Y n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
}

# Netlist reader

test netlist.units_scale_to_microns {suffixes and exponents give microns} -body {
    format_all [lmap text {0.74u 740n 740.00n 1.12u 1e-6} {netlist::microns $text}]
} -result {0.740 0.740 0.740 1.120 1.000}

test netlist.units_in_device_widths {widths in n and u read the same} -body {
    device_lines [read_text {
.subckt units A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=740.00n l=130n
.ends
} units]
} -result {{MP1 p Y A VDD VDD w=1.120 l=0.130} {MN1 n Y A VSS VSS w=0.740 l=0.130}}

test netlist.continuation_and_comments {+ lines join, * ; and $ comments drop} -body {
    set netlist [read_text {* title line
.subckt joined A Y
+ VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos ; width follows
* a comment between continuations
+ w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u $ length follows
+ l=0.13u
.ends
} joined]
    list [dict get $netlist ports] [device_lines $netlist]
} -result {{A Y VDD VSS} {{MP1 p Y A VDD VDD w=1.120 l=0.130} {MN1 n Y A VSS VSS w=0.740 l=0.130}}}

test netlist.port_order_kept {ports keep their .subckt order} -body {
    dict get [read_text {
.subckt shuffled Y B VSS A VDD
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
} shuffled] ports
} -result {Y B VSS A VDD}

test netlist.x_lines_are_mosfets {XM lines with a MOSFET model read as devices} -body {
    device_lines [read_text {
.subckt xform A Y VDD VSS
XM1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XM2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
} xform]
} -result {{XM1 p Y A VDD VDD w=1.120 l=0.130} {XM2 n Y A VSS VSS w=0.740 l=0.130}}

test netlist.hierarchy_flattened {instances flatten with prefixed names and inner nets} -body {
    device_lines [read_text {
.subckt and2 A B X VDD VSS
X1 A B nx VDD VSS nand2
X2 nx X VDD VSS inv
.ends
.subckt nand2 A B Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt inv A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
} and2]
} -result {{X1_MP1 p nx A VDD VDD w=1.120 l=0.130} {X1_MP2 p nx B VDD VDD w=1.120 l=0.130}\
 {X1_MN1 n nx A X1_n1 VSS w=0.740 l=0.130} {X1_MN2 n X1_n1 B VSS VSS w=0.740 l=0.130}\
 {X2_MP1 p X nx VDD VDD w=1.120 l=0.130} {X2_MN1 n X nx VSS VSS w=0.740 l=0.130}}

test netlist.ng_and_m_kept {ng and m stay on the device} -body {
    set device [lindex [dict get [read_text {
.subckt multi A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=3
.ends
} multi] devices] 1]
    list [dict get $device ng] [dict get $device m] [format %.3f [dict get $device w]]
} -result {2 3 2.000}

# Netlist reader errors

test netlist.error_instance_parameter {a parameter on a subcircuit instance is refused, because flattening would drop it} -body {
    read_text {
.subckt inv A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt pair A Y VDD VSS
x1 A m VDD VSS inv
x2 m Y VDD VSS inv m=2
.ends
} pair
} -returnCodes error -result {line 8: x2 sets m on subcircuit inv, which ocstrip does not apply}

test netlist.error_unknown_model {an unknown model is named with its device} -body {
    read_text {
.subckt unknown A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS nch w=0.74u l=0.13u
.ends
} unknown
} -returnCodes error -result {line 4: unknown model nch in MN1}

test netlist.error_high_voltage_device {sg13_hv_nmos is refused} -body {
    read_text {
.subckt thick A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
.ends
} thick
} -returnCodes error -result {line 4: unknown model sg13_hv_nmos in MN1}

test netlist.error_floating_gate {a gate on no diffusion and no port floats} -body {
    read_text {
.subckt floating A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y G VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
} floating
} -returnCodes error -result {MN1: gate net G floats}

test netlist.error_port_without_device {a port that no device touches} -body {
    read_text {
.subckt unused A Y Z VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
} unused
} -returnCodes error -result {port Z has no device}

# Drop one supply port from an inverter's .subckt line
foreach {supply kept} {VDD VSS VSS VDD} {
    test netlist.error_missing_[string tolower $supply] "a cell without a $supply port" -body {
        read_text [format {
.subckt nosupply A Y %s
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
} $kept] nosupply
    } -returnCodes error -result "port $supply is missing"
}

# Build an inverter whose N width is Act_a plus an offset in grid steps
proc narrow_inverter {steps} {
    set width [expr {$rules::value(Act_a) + $steps * $rules::value(grid)}]
    return [format {
.subckt narrow A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=%.3fu l=0.13u
.ends
} $width]
}

test netlist.error_width_below_act_a {one grid step under Act_a is refused} -body {
    read_text [narrow_inverter -1] narrow
} -returnCodes error -result {MN1: width 0.145 um is below the kit's minimum of 0.15 um}

# Steps from Act_a up to the narrowest contacted diffusion, Cnt_a + 2 Cnt_c
proc contacted_steps {} {
    set contacted [expr {$rules::value(Cnt_a) + 2 * $rules::value(Cnt_c)}]
    return [expr {round(($contacted - $rules::value(Act_a)) / $rules::value(grid))}]
}

test netlist.error_width_at_act_a_uncontacted {a width of exactly Act_a cannot hold a contact, so it is refused} -body {
    read_text [narrow_inverter 0] narrow
} -returnCodes error -result {MN1: finger width 0.150 um is below 0.300 um, the narrowest diffusion that holds a contact}

test netlist.error_width_below_contacted {one grid step under Cnt_a + 2 Cnt_c is refused} -body {
    read_text [narrow_inverter [expr {[contacted_steps] - 1}]] narrow
} -returnCodes error -result {MN1: finger width 0.295 um is below 0.300 um, the narrowest diffusion that holds a contact}

test netlist.width_at_contacted_accepted {a width of exactly Cnt_a + 2 Cnt_c reads} -body {
    device_lines [read_text [narrow_inverter [contacted_steps]] narrow]
} -result {{MP1 p Y A VDD VDD w=1.120 l=0.130} {MN1 n Y A VSS VSS w=0.300 l=0.130}}

test netlist.error_finger_below_contacted {a total width split by ng into fingers under Cnt_a + 2 Cnt_c is refused} -body {
    read_text {
.subckt split A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=2
.ends
} split
} -returnCodes error -result {MN1: finger width 0.200 um is below 0.300 um, the narrowest diffusion that holds a contact}

test netlist.error_length_not_gat_a {a length other than Gat_a is refused} -body {
    read_text {
.subckt long A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.15u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
} long
} -returnCodes error -result {MP1: length 0.15 um is not the drawn length of 0.13 um}

test netlist.error_missing_ends {a .subckt that never ends} -body {
    read_text {
.subckt open A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
} open
} -returnCodes error -result {subcircuit open has no .ends}

test netlist.error_node_after_parameters {a node after w= and l=} -body {
    read_text {
.subckt trailing A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u EXTRA
.ends
} trailing
} -returnCodes error -result {line 4: node EXTRA after parameters}

test netlist.error_bad_number {a garbled width} -body {
    read_text {
.subckt garbled A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.7x4u l=0.13u
.ends
} garbled
} -returnCodes error -result {line 4: MN1: bad number '0.7x4u'}

test netlist.error_missing_file {a netlist path that does not exist} -body {
    netlist::read [file join $work absent.spice] absent
} -returnCodes error -match glob -result {cannot read */absent.spice}

test netlist.error_cell_not_in_file {a cell name the file does not define} -body {
    netlist::read [makeFile $inverter inv.spice] nand2
} -returnCodes error -match glob -result {*/inv.spice has no .subckt nand2}

test netlist.error_wrong_bulk {an NMOS with its bulk on VDD} -body {
    read_text {
.subckt bulk A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VDD sg13_lv_nmos w=0.74u l=0.13u
.ends
} bulk
} -returnCodes error -result {MN1: bulk is VDD, not VSS}

# Folding

# Make one device as the reader returns it
proc device {type w {ng 1} {m 1}} {
    return [dict create name M$type type $type d Y g A s VSS b VSS w $w l 0.13 ng $ng m $m]
}

# Describe fingers by device and width
proc finger_widths {fingers} {
    return [lmap finger $fingers {format "%s %.3f" [dict get $finger device] [dict get $finger w]}]
}

test fold.m_and_ng_expand {m=3 ng=2 of 2 um in the P row gives six fingers of 1 um} -body {
    finger_widths [fold::fingers [list [device p 2.0 2 3]] [place::limits]]
} -result [lrepeat 6 {Mp 1.000}]

test fold.wide_finger_splits_on_grid {2.5 um in the N row folds into three near-equal grid parts} -body {
    set grid $rules::value(grid)
    set limit [dict get [place::limits] n]
    set widths [lmap finger [fold::fingers [list [device n 2.5]] [place::limits]] {dict get $finger w}]
    set steps [lmap width $widths {expr {round($width / $grid)}}]
    set onGrid [expr {[lsearch -not -exact [lmap width $widths {expr {abs($width / $grid - round($width / $grid)) < 1e-6}}] 1] < 0}]
    set fits [expr {[tcl::mathfunc::max {*}$widths] <= $limit + 1e-9}]
    list [format_all $widths] [tcl::mathop::+ {*}$steps] $onGrid $fits \
        [expr {[tcl::mathfunc::max {*}$steps] - [tcl::mathfunc::min {*}$steps]}]
} -result {{0.835 0.835 0.830} 500 1 1 1}

test fold.width_at_limit_kept_whole {a finger as wide as its row is not folded} -body {
    set limits [place::limits]
    list [finger_widths [fold::fingers [list [device n [dict get $limits n]]] $limits]] \
        [finger_widths [fold::fingers [list [device p [dict get $limits p]]] $limits]]
} -result {{{Mn 0.960}} {{Mp 1.200}}}

test fold.one_step_past_limit_folds_in_two {one grid step past the row folds into two parts} -body {
    set limits [place::limits]
    set grid $rules::value(grid)
    list [finger_widths [fold::fingers [list [device n [expr {[dict get $limits n] + $grid}]]] $limits]] \
        [finger_widths [fold::fingers [list [device p [expr {[dict get $limits p] + $grid}]]] $limits]]
} -result {{{Mn 0.485} {Mn 0.480}} {{Mp 0.605} {Mp 0.600}}}

# Break count

# Each finger is listed with d then s, and orientation 0 puts d on the left
test breaks.inverter {one finger in each row has no neighbour, so 0 breaks} -body {
    lindex [order::orient [list [column A [finger p1 p A Y VDD 1.12] [finger n1 n A Y VSS]]]] 0
} -result 0

test breaks.nand2_best_orientation {P fingers meet on Y (or VDD) and N fingers on n1, so 0 breaks} -body {
    set columns [list \
        [column A [finger pa p A Y VDD 1.12] [finger na n A Y n1]] \
        [column B [finger pb p B Y VDD 1.12] [finger nb n B n1 VSS]]]
    lindex [order::orient $columns] 0
} -result 0

test breaks.two_inverters_without_common_net {each inverter has its own rails, so each row breaks once: 1 + 1} -body {
    set columns [list \
        [column A [finger p1 p A Y1 VDD1 1.12] [finger n1 n A Y1 VSS1]] \
        [column B [finger p2 p B Y2 VDD2 1.12] [finger n2 n B Y2 VSS2]]]
    list [lindex [order::row_orient $columns p] 0] [lindex [order::row_orient $columns n] 0] \
        [lindex [order::orient $columns] 0]
} -result {1 1 2}

test breaks.two_inverters_share_rails {common rails meet when each first finger is flipped, so 0 breaks} -body {
    set columns [list \
        [column A [finger p1 p A Y1 VDD 1.12] [finger n1 n A Y1 VSS]] \
        [column B [finger p2 p B Y2 VDD 1.12] [finger n2 n B Y2 VSS]]]
    lindex [order::orient $columns] 0
} -result 0

test breaks.gap_in_n_row {column B holds only a P finger, so the N fingers of A and C are not adjacent: 1 break} -body {
    # The P row Y|VDD, VDD|Z, Z|W shares throughout, and the N fingers both reach VSS across the gap
    set columns [list \
        [column A [finger pa p A Y VDD 1.12] [finger na n A Y VSS]] \
        [column B [finger pb p B VDD Z 1.12] ""] \
        [column C [finger pc p C Z W 1.12] [finger nc n C VSS W]]]
    list [lindex [order::row_orient $columns p] 0] [lindex [order::row_orient $columns n] 0] \
        [lindex [order::orient $columns] 0]
} -result {0 1 1}

test breaks.flip_to_share {f1 d=Y s=X must turn to X|Y to meet f2 Y|VSS, so 0 breaks} -body {
    set columns [list \
        [column A "" [finger f1 n A Y X]] \
        [column B "" [finger f2 n B Y VSS]]]
    lassign [order::row_orient $columns n] breaks oriented
    set sides [lmap {position finger} $oriented {list [dict get $finger left] [dict get $finger right]}]
    list $breaks $sides
} -result {0 {{X Y} {Y VSS}}}

# Ordering

# Fold a netlist and order it
proc order_text {text cell} {
    set netlist [read_text $text $cell]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    return [order::run $fingers [dict get $netlist ports]]
}

test order.nand2_reaches_zero {NAND2 orders with no break} -body {
    dict get [order_text $nand2 nand2] breaks
} -result 0

test order.inverter_chain_reaches_two {three inverters reach 2 breaks, the minimum} -body {
    # Each row's graph has VDD (or VSS) of degree 3 and n1, n2, Y of degree 1, so four odd
    # vertices need two trails and one break in each row
    dict get [order_text $chain chain] breaks
} -result 2

# Order a cell twice with the random state moved in between
proc order_twice {text cell} {
    set first [order_text $text $cell]
    expr {srand(7)}
    set second [order_text $text $cell]
    list [expr {[dict get $first columns] eq [dict get $second columns]}] \
        [expr {[dict get $first breaks] == [dict get $second breaks]}] \
        [expr {[dict get $first candidates] eq [dict get $second candidates]}]
}

test order.fixed_seed_repeats_on_chain {two runs on the chain give the same orders} -body {
    order_twice $chain chain
} -result {1 1 1}

test order.fixed_seed_repeats_on_xnor2 {two runs on an XNOR2 give the same orders} -body {
    # The chain's candidates come out alike from any seed, but the XNOR2's kept orders do not
    order_twice {
.subckt xnor2 A B X XN VDD VSS
MP1 M A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 M B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 M A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 n3 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 XN B n3 VDD sg13_lv_pmos w=1.12u l=0.13u
MP5 XN M VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 XN A n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 XN B n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN5 n2 M VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP6 X XN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN6 X XN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
} xnor2
} -result {1 1 1}

# Placement spacing

test place.steps_from_rule_table {gate steps follow from Gat, Cnt and Act rules on 0.48 um sites} -body {
    set site $template::value(site_width)
    foreach name {Gat_a Gat_b Cnt_a Cnt_c Cnt_f Act_b} {
        set $name $rules::value($name)
    }
    set shared [expr {$Gat_a + $Gat_b}]
    set contacted [expr {$Gat_a + 2 * $Cnt_f + $Cnt_a}]
    set end [expr {$Gat_a / 2 + $Cnt_f + $Cnt_a + $Cnt_c}]
    set break [expr {2 * $end + $Act_b}]
    set sites [lmap length [list $shared $contacted $break] {expr {int(ceil($length / $site - 1e-9))}}]
    list [format_all [list $shared $contacted $end $break]] $sites \
        [lmap kind {shared contacted break} {place::get steps $kind}]
} -result {{0.310 0.510 0.405 1.020} {1 2 3} {1 2 3}}

test place.steps_between_kinds {shared, contacted, differing nets and a gap} -body {
    set uses [dict create b 2 c 3]
    set left [sided [finger f1 n A a b] a b]
    set plain [sided [finger f2 n B b x] b x]
    set contact [sided [finger f3 n B c x] c x]
    set leftC [sided [finger f4 n A a c] a c]
    list [place::steps_between $left 0 $plain 1 $uses] \
        [place::steps_between $leftC 0 $contact 1 $uses] \
        [place::steps_between $left 0 $contact 1 $uses] \
        [place::steps_between $left 0 $plain 2 $uses]
} -result {{1 shared} {2 contacted} {3 break} {3 break}}

test place.positions_hand_example {P shares b then breaks, N shares contacted y then plain z: sites 1 3 6} -body {
    # Column 1 sits 2 sites on for the contacted y in N, column 2 sits 3 sites on for the P break
    set uses [dict create b 2 y 3 z 2]
    set columns [list \
        [column A [sided [finger p1 p A a b] a b] [sided [finger n1 n A x y] x y]] \
        [column B [sided [finger p2 p B b c] b c] [sided [finger n2 n B y z] y z]] \
        [column C [sided [finger p3 p C d e] d e] [sided [finger n3 n C z w] z w]]]
    set positions [place::positions $columns $uses]
    list $positions [place::width $positions]
} -result {{1 3 6} 8}

# Lay out hand-made columns after orienting them
proc layout_columns {columns ports} {
    lassign [order::orient $columns] breaks oriented
    set fingers {}
    foreach column $oriented {
        foreach type {p n} {
            if {[dict get $column $type] ne ""} {
                lappend fingers [dict get $column $type]
            }
        }
    }
    return [place::layout $oriented [order::net_uses $fingers $ports]]
}

test place.width_hand_examples {cell widths in sites match a hand count} -body {
    # inverter: end contact, gate, end contact = 3 sites, as the kit's inv_1
    # NAND2: end, gate A, contacted Y or VDD in the P row, gate B, end = 5 sites
    # chain: gates at 1 and 3 share contacted supply, a break puts the third at 6, plus 2 = 8 sites
    lmap {text cell} [list $inverter inv $nand2 nand2 $chain chain] {
        dict get [build $text $cell] layout width
    }
} -result {3 5 8}

test place.end_nudge_keeps_end_space {inverter Activ ends stay end_space from both cell edges} -body {
    set layout [dict get [build $inverter inv] layout]
    set right [expr {[dict get $layout width] * $template::value(site_width)}]
    set space $template::value(end_space)
    set close {}
    foreach diffusion [dict get $layout diffusions] {
        if {[dict get $diffusion x0] < $space - 1e-9 || [dict get $diffusion x1] > $right - $space + 1e-9} {
            lappend close $diffusion
        }
    }
    list [format %.3f [place::get nudge]] $close
} -result {0.015 {}}

test place.break_islands_keep_act_b {islands at a break in each row are Act_b apart or more} -body {
    set columns [list \
        [column A [finger p1 p A Y1 VDD1 1.12] [finger n1 n A Y1 VSS1]] \
        [column B [finger p2 p B Y2 VDD2 1.12] [finger n2 n B Y2 VSS2]]]
    set layout [layout_columns $columns {}]
    set gaps {}
    foreach type {p n} {
        set islands [lsort -real -index 0 [lmap diffusion [dict get $layout diffusions] {
            if {[dict get $diffusion type] ne $type} continue
            list [dict get $diffusion x0] [dict get $diffusion x1]
        }]]
        set gap [expr {[lindex $islands 1 0] - [lindex $islands 0 1]}]
        lappend gaps $type [expr {$gap >= $rules::value(Act_b) - 1e-9}]
    }
    list [dict get $layout positions] $gaps
} -result {{1 4} {p 1 n 1}}

test place.inverter_diffusion_inside_cell_and_bands {every Activ lies inside the cell and its template band} -body {
    set layout [dict get [build $inverter inv] layout]
    set right [expr {[dict get $layout width] * $template::value(site_width)}]
    set outside {}
    foreach diffusion [dict get $layout diffusions] {
        set type [dict get $diffusion type]
        set low $template::value(${type}diff_bottom)
        set high $template::value(${type}diff_top)
        if {[dict get $diffusion x0] < -1e-9 || [dict get $diffusion x1] > $right + 1e-9
            || [dict get $diffusion y0] < $low - 1e-9 || [dict get $diffusion y1] > $high + 1e-9} {
            lappend outside $diffusion
        }
    }
    list [llength [dict get $layout diffusions]] $outside
} -result {2 {}}

# Shape areas

test draw.union_area_of_overlaps {2 + 4 - 1 of overlap, and a rectangle inside adds nothing: 5 um2} -body {
    format %.4f [draw::union_area {{0 0 2 1} {1 0 3 2} {1.5 0.5 2.5 1.5}}]
} -result 5.0000

test draw.small_island_under_m1_d {two overlapping Metal1 shapes covering 0.3 x 0.295 um are flagged} -body {
    set small [draw::small_islands {{m1 0 0 0.3 0.2 A} {m1 0 0.1 0.3 0.295 A}}]
    list [llength $small] [format %.4f [lindex $small 0 1]]
} -result {1 0.0885}

test draw.island_at_m1_d_passes {two overlapping Metal1 shapes covering 0.3 x 0.3 um pass} -body {
    draw::small_islands {{m1 0 0 0.3 0.2 A} {m1 0 0.1 0.3 0.3 A}}
} -result {}

# Routing

# List each signal port whose pin is a 2 by 2 block owned by the port alone
proc pin_blocks {text cell} {
    set built [build $text $cell]
    set ports [dict get $built netlist ports]
    set result [route::run [dict get $built layout] $ports]
    set report [list ok [dict get $result ok]]
    if {![dict get $result ok]} {
        return $report
    }
    set grid [dict get $result grid]
    set routes [dict get $result routes]
    foreach port $ports {
        if {$port in {VDD VSS}} {
            continue
        }
        set pin [dict get $routes $port pin]
        lassign $pin c k
        set good [expr {[llength $pin] == 2 && $c >= 0 && $c + 1 < [dict get $grid width]
            && $k >= 0 && $k + 1 < [dict get $grid rows]}]
        foreach node [route::block_nodes $pin] {
            if {$node ni [dict get $routes $port nodes]} {
                set good 0
            }
            dict for {net route} $routes {
                if {$net ne $port && $node in [dict get $route nodes]} {
                    set good 0
                }
            }
        }
        lappend report $port $good
    }
    return $report
}

test route.inverter_pins {the inverter routes and A and Y get 2 by 2 pin blocks} -body {
    pin_blocks $inverter inv
} -result {ok 1 A 1 Y 1}

test route.nand2_pins {the NAND2 routes and A, B and Y get 2 by 2 pin blocks} -body {
    pin_blocks $nand2 nand2
} -result {ok 1 A 1 B 1 Y 1}

# Search bounds

# Count the columns that one improvement run scores under an effort; ::sizes keeps the column
# count of each order scored, since a new pairing changes it
proc improve_effort {columns uses effort} {
    set ::scored 0
    set ::sizes {}
    trace add execution order::score enter count_score
    set result [order::improve $columns $uses $effort]
    trace remove execution order::score enter count_score
    return [list $::scored $result $::sizes]
}

proc count_score {command operation} {
    incr ::scored [llength [lindex $command 1]]
    lappend ::sizes [llength [lindex $command 1]]
}

test bound.effort_just_past {an effort that the last order scored would reach stops before scoring it} -body {
    set netlist [read_text $nand2 nand2]
    set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
    set columns [lreverse [order::pair $fingers]]
    set uses [order::net_uses $fingers [dict get $netlist ports]]
    set count [llength $columns]
    lassign [improve_effort $columns $uses 1000000] need free sizes
    set last [lindex $sizes end]
    lassign [improve_effort $columns $uses $need] atNeed bounded
    lassign [improve_effort $columns $uses [expr {$need - $last}]] short
    puts "bound: $count columns, one improvement run scores $need, $short under an effort of [expr {$need - $last}]"
    list [expr {$need > 2 * $count}] [expr {$atNeed == $need}] [expr {$bounded eq $free}] [expr {$need - $short == $last}]
} -result {1 1 1 1}

# Route a placed cell under a budget of grid visits
proc route_budget {layout ports budget} {
    set saved $route::budget
    set route::budget $budget
    route::reset
    set code [catch {route::run $layout $ports} result]
    set route::budget $saved
    if {$code} {
        return $result
    }
    return [list ok [dict get $result ok] visits $route::visits]
}

test bound.visits_just_past {the inverter routes within its own visit count and stops one visit short} -body {
    set built [build $inverter inv]
    set ports [dict get $built netlist ports]
    set layout [dict get $built layout]
    set need [dict get [route_budget $layout $ports 1000000] visits]
    puts "bound: the inverter routes in $need grid visits"
    list [route_budget $layout $ports $need] [route_budget $layout $ports [expr {$need - 1}]]
} -match glob -result [list {ok 1 visits *} {routing stopped at the limit of * grid visits}]

finish_tests
