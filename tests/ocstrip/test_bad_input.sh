#!/bin/bash
# ocstrip bad input tests

set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cases=$root/tests/cases/ocstrip
passed=0
failures=0

pass() { echo "test_bad_input: ok: $*"; passed=$((passed + 1)); }
fail() { echo "test_bad_input: FAIL: $*"; failures=$((failures + 1)); }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Run one netlist into a fresh build folder and keep its status and output
run_case() {
    local name=$1
    build=$work/$name/build
    mkdir -p "$work/$name"
    echo "test_bad_input: running $name into $build"
    "$root/ocstrip/run.sh" "$name" "$cases/$name.spice" "$build" >"$work/$name/stdout" 2>"$work/$name/stderr"
    status=$?
    sed 's/^/    /' "$work/$name/stdout" "$work/$name/stderr"
}

# Check one faulty netlist: its status, its message and an empty build folder
check_fault() {
    local name=$1 detail=$2
    run_case "$name"
    if [[ $status -ne 0 ]]; then
        pass "$name exits with status $status"
    else
        fail "$name exits with status 0"
    fi
    if grep -q "^ocstrip: $name: netlist: .*$detail" "$work/$name/stderr"; then
        pass "$name message names the cell, the netlist stage and '$detail'"
    else
        fail "$name message is not 'ocstrip: $name: netlist: ...$detail'"
    fi
    local left
    left=$(find "$build" \( -name '*.mag' -o -name '*.gds' -o -name '*.lef' -o -name '*.order' \) -print 2>/dev/null | tr '\n' ' ')
    if [[ -d $build/tmp ]]; then
        left="$left $build/tmp/"
    fi
    if [[ -z ${left// /} ]]; then
        pass "$name leaves no views and no tmp/ folder"
    else
        fail "$name leaves $left"
    fi
}

check_fault unknown_model "unknown model nch in MN1"
check_fault floating_gate "MN1: gate net G floats"
check_fault port_without_device "port Z has no device"
check_fault garbled_file "subcircuit garbled_file has no .ends"
check_fault width_below_minimum "MN1: width 0.1 um is below the kit's minimum"

# Check that a good inverter builds all four files
name=good_inverter
run_case $name
if [[ $status -eq 0 ]]; then
    pass "$name exits with status 0"
else
    fail "$name exits with status $status"
fi
for file in mag/$name.mag gds/$name.gds lef/$name.lef report/$name.order; do
    if [[ -s $build/$file ]]; then
        pass "$name wrote $file"
    else
        fail "$name did not write $file"
    fi
done

echo "test_bad_input: $passed passed, $failures failed"
[[ $failures -eq 0 ]]
