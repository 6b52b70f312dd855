#!/bin/bash
# Even 4-2 compressor cell against the plan

set -uo pipefail

test_name=test_cmp42e_cell
source "$(dirname "${BASH_SOURCE[0]}")/../ocstrip/checks.sh"
cell=ocs_cmp42e_1
source "$(dirname "${BASH_SOURCE[0]}")/levels.sh"

# Count the transistors of the schematic
netlist_and_count 60

# Write the Verilog view from the cell's functions
echo "$test_name: writing the Verilog view of $cell"
if ! (cd "$root" && tclsh views/verilog.tcl "$cell" "$work/$cell.v") >"$work/verilog.log" 2>&1; then
    sed 's/^/    /' "$work/verilog.log"
    fail "views/verilog.tcl failed on $cell"
    finish
    exit 1
fi

# Compare the view with the plan's even compressor
plan_levels "$work/plan.txt"
if ! model_levels "$work/$cell.v" "$work/model.txt"; then
    fail "the Verilog view of $cell did not give 32 vectors"
    finish
    exit 1
fi
misses=$(differing "$work/plan.txt" "$work/model.txt")
if [[ $misses -eq 0 ]]; then
    pass "the functions in cells/$cell/$cell.tcl are the plan's even compressor in all 32 states"
else
    fail "the functions in cells/$cell/$cell.tcl differ from the plan's even compressor in $misses states"
fi

# Check that the odd compressor's CRY in the view differs from the plan
sed 's/^\(    assign CRY = \).*;$/\1(A ^ B ^ C ^ D) ? CIN : (A + B + C + D >= 2);/' "$work/$cell.v" >"$work/odd.v"
if cmp -s "$work/$cell.v" "$work/odd.v"; then
    fail "the CRY assignment of the view was not found"
elif ! model_levels "$work/odd.v" "$work/odd.txt"; then
    fail "the changed view did not give 32 vectors"
else
    expect_differ "a view with the odd compressor's CRY" "$work/plan.txt" "$work/odd.txt"
fi

finish
