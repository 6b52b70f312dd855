#!/bin/bash
# ocstrip bad input tests

set -uo pipefail

test_name=test_bad_input
source "$(dirname "${BASH_SOURCE[0]}")/checks.sh"
cases=$root/tests/cases/ocstrip

# Run one netlist into a fresh build folder and keep its status and output
run_case() {
    local name=$1 netlist=${2:-$cases/$1.spice} label=${3:-$1}
    build=$work/$label/build
    mkdir -p "$work/$label"
    echo "test_bad_input: running $label into $build"
    "$root/ocstrip/run.sh" "$name" "$netlist" "$build" >"$work/$label/stdout" 2>"$work/$label/stderr"
    status=$?
    stderr=$work/$label/stderr
    sed 's/^/    /' "$work/$label/stdout" "$work/$label/stderr"
}

# Check one faulty netlist: its status, its message, and that no view of the cell outlives it
check_fault() {
    local name=$1 stage=$2 detail=$3 netlist=${4:-} label=${5:-$1}
    plant_views "$name" "$work/$label/build"
    run_case "$name" "$netlist" "$label"
    if [[ $status -ne 0 ]]; then
        pass "$label exits with status $status"
    else
        fail "$label exits with status 0"
    fi
    if grep -q "^ocstrip: $name: $stage: .*$detail" "$stderr"; then
        pass "$label message names the cell, the $stage stage and '$detail'"
    else
        fail "$label message is not 'ocstrip: $name: $stage: ...$detail'"
    fi
    check_dropped "$label" "$name" "$build"
}

# Check that a fold fault counts more fingers than the limit, and at least minimum for its device
check_count() {
    local label=$1 minimum=$2 total device
    read -r total device < <(sed -n 's/.*folding gives \([0-9]*\) fingers, .* alone gives \([0-9]*\)$/\1 \2/p' "$work/$label/stderr")
    if [[ -n ${total:-} && -n ${device:-} && $total -gt 96 && $device -ge $minimum ]]; then
        pass "$label counts $total fingers, $device of them from one device"
    else
        fail "$label does not count more than 96 fingers with at least $minimum from one device"
    fi
}

# Give the pattern of a fold message for one device
fold_detail() {
    echo "folding gives [0-9][0-9]* fingers, more than the limit of 96, and $1 alone gives [0-9][0-9]*\$"
}

check_fault unknown_model netlist "line 4: unknown model nch in MN1"
check_fault floating_gate netlist "MN1: gate net G floats"
check_fault dangling_drain netlist "MN2: drain net Z meets no other terminal or port"
check_fault port_without_device netlist "port Z has no device"
check_fault garbled_file netlist "subcircuit garbled_file has no .ends"
check_fault width_below_minimum netlist "MN1: width 0.1 um is below the kit's minimum"
check_fault unknown_suffix netlist "line 3: MN1: unknown suffix 'x' in '1.12x'"
check_fault parameterised_width netlist "line 3: MP1: bad number '{wp}'"
check_fault negative_width netlist "MN1: width -0.74 um is below the kit's minimum"
check_fault zero_width netlist "MN1: width 0.0 um is below the kit's minimum"
check_fault lowercase_supply netlist "MP1: bulk is vdd, not VDD"
check_fault duplicate_device netlist "line 6: mn1 is named twice, first on line 5 as MN1"
check_fault duplicate_port netlist "line 2: port A is named twice on .subckt duplicate_port"
check_fault duplicate_subcircuit netlist "line 6: .subckt inv is defined twice, first on line 2"
check_fault wrong_subcircuit_name netlist "wrong_subcircuit_name.spice has no .subckt wrong_subcircuit_name"
check_fault empty_file netlist "empty_file.spice has no .subckt empty_file"
check_fault binary_file netlist "binary_file.spice is not a text file"
check_fault nested_past_limit netlist "nested_past_limit flattens to 20000000000000000 devices, more than the limit of 96 fingers"

# Try a file of no bytes at all, next to the committed one that holds only its comment
mkdir -p "$work/input"
: > "$work/input/empty_file.spice"
check_fault empty_file netlist "empty_file.spice has no .subckt empty_file" "$work/input/empty_file.spice" empty_file_no_bytes

# Widths of 1.12 m and 200 um pass the reader and stop when folded
check_fault width_without_unit fold "$(fold_detail MP1)"
check_count width_without_unit 900000
check_fault width_typing_slip fold "$(fold_detail MP1)"
check_count width_typing_slip 97

# Check that a good inverter builds all four files
name=good_inverter
run_case $name
if [[ $status -eq 0 ]]; then
    pass "$name exits with status 0"
else
    fail "$name exits with status $status"
fi
check_views $name "$build"

finish
