#!/bin/bash
# Even 4-2 compressor case against its model

set -uo pipefail

test_name=test_cmp42e_case
source "$(dirname "${BASH_SOURCE[0]}")/../ocstrip/checks.sh"
cell=ocs_case_cmp42e
folder=tests/cases/cells/$cell
model=$root/$folder/$cell.v
vdd=1.2
step_ns=2
corner=tt
temperature=25
source "$(dirname "${BASH_SOURCE[0]}")/levels.sh"

# Netlist the schematic and count its transistors
netlist_and_count 76 "$folder"

# Compare the model with the plan's function
plan_levels "$work/plan.txt"
if ! model_levels "$model" "$work/model.txt"; then
    fail "the Verilog model $folder/$cell.v did not give 32 vectors"
    finish
    exit 1
fi
misses=$(differing "$work/plan.txt" "$work/model.txt")
if [[ $misses -eq 0 ]]; then
    pass "the Verilog model is the plan's even compressor in all 32 states"
else
    fail "the Verilog model differs from the plan's even compressor in $misses states"
fi

# Simulate the netlist and compare with the model
echo "$test_name: simulating $cell in ngspice, typical corner, $vdd V, 25 C, $step_ns ns a vector"
if simulated_levels "$netlist" "$work/simulated.txt"; then
    misses=$(differing "$work/model.txt" "$work/simulated.txt")
    if [[ $misses -eq 0 ]]; then
        pass "ngspice gives the model's SUM, CRY and COUT in all 32 states"
    else
        fail "ngspice differs from the model in $misses of 32 states"
    fi
else
    fail "the simulation of $cell did not run"
fi

# Check that a missing or a cut netlist fails the simulation
echo "$test_name: simulating a missing netlist"
if simulated_levels "$work/missing/$cell.spice" "$work/missing.txt"; then
    fail "a missing netlist gave levels"
else
    pass "a missing netlist fails the simulation"
fi
echo "$test_name: simulating a netlist cut after its first 40 lines"
head -n 40 "$netlist" >"$work/cut.spice"
if simulated_levels "$work/cut.spice" "$work/cut.txt"; then
    fail "a cut netlist gave levels"
else
    pass "a cut netlist fails the simulation"
fi

# Check that a netlist with CRY and COUT swapped at x5 differs from the model
echo "$test_name: simulating a netlist with CRY and COUT swapped"
sed 's/^\(x5 .*\) CRY COUT VDD VSS /\1 COUT CRY VDD VSS /' "$netlist" >"$work/swapped.spice"
if cmp -s "$netlist" "$work/swapped.spice"; then
    fail "the x5 line was not found to swap CRY and COUT"
elif ! simulated_levels "$work/swapped.spice" "$work/swapped.txt"; then
    fail "the simulation of the swapped netlist did not run"
else
    expect_differ "the swapped netlist" "$work/model.txt" "$work/swapped.txt"
fi

# Check that the odd compressor's CRY in the model differs from the simulation
sed "s/(count == 3'd4)/(count >= 3'd2)/" "$model" >"$work/odd.v"
if cmp -s "$model" "$work/odd.v"; then
    fail "the CRY assignment of the model was not found"
elif ! model_levels "$work/odd.v" "$work/odd.txt"; then
    fail "the changed model did not give 32 vectors"
elif [[ ! -s $work/simulated.txt ]]; then
    fail "no simulation to compare the changed model with"
else
    expect_differ "a model with the odd compressor's CRY" "$work/odd.txt" "$work/simulated.txt"
fi

finish
