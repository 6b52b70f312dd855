#!/bin/bash
# Even 4-2 compressor cell against its functions at both corners

set -uo pipefail

test_name=test_cmp42e_cell
source "$(dirname "${BASH_SOURCE[0]}")/../ocstrip/checks.sh"
cell=ocs_cmp42e_1
step_ns=2
source "$(dirname "${BASH_SOURCE[0]}")/levels.sh"

# Netlist the schematic and count its transistors
netlist_and_count 60

# Write the Verilog view from the cell's functions and compare it with the plan
if ! (cd "$root" && tclsh views/verilog.tcl "$cell" "$work/$cell.v") >"$work/verilog.log" 2>&1; then
    sed 's/^/    /' "$work/verilog.log"
    fail "views/verilog.tcl failed on $cell"
    finish
    exit 1
fi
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

# Simulate the netlist at both corners, each output within 10% of a rail
for setting in "tt 1.2 25" "ss 1.08 125"; do
    read -r corner vdd temperature <<<"$setting"
    echo "$test_name: simulating $cell in ngspice, corner $corner, $vdd V, $temperature C, $step_ns ns a vector"
    if simulated_levels "$netlist" "$work/simulated_$corner.txt"; then
        misses=$(differing "$work/model.txt" "$work/simulated_$corner.txt")
        if [[ $misses -eq 0 ]]; then
            pass "ngspice gives the functions' SUM, CRY and COUT in all 32 states at corner $corner, each within 10% of a rail"
        else
            fail "ngspice differs from the functions in $misses of 32 states at corner $corner"
        fi
    else
        fail "the simulation of $cell at corner $corner did not run"
    fi
done

# Check that a netlist with A and CIN swapped at the output stage differs from the functions
echo "$test_name: simulating a netlist with CIN taken from A at x4"
sed 's/^\(x4 MAB MCD M3 P PN\) CIN /\1 A /' "$netlist" >"$work/swapped.spice"
if cmp -s "$netlist" "$work/swapped.spice"; then
    fail "the x4 line was not found to change CIN"
elif ! simulated_levels "$work/swapped.spice" "$work/swapped.txt"; then
    fail "the simulation of the changed netlist did not run"
else
    expect_differ "the changed netlist" "$work/model.txt" "$work/swapped.txt"
fi

finish
