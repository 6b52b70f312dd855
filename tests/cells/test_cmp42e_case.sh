#!/bin/bash
# Even 4-2 compressor case against the plan

set -uo pipefail

test_name=test_cmp42e_case
source "$(dirname "${BASH_SOURCE[0]}")/../ocstrip/checks.sh"
cell=ocs_case_cmp42e
folder=tests/cases/cells/$cell
model=$root/$folder/$cell.v
source "$(dirname "${BASH_SOURCE[0]}")/levels.sh"

# Count the transistors of the schematic
netlist_and_count 76 "$folder"

# Compare the model with the plan's even compressor
echo "$test_name: simulating $folder/$cell.v in Icarus Verilog"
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

# Check that the odd compressor's CRY in the model differs from the plan
sed "s/(count == 3'd4)/(count >= 3'd2)/" "$model" >"$work/odd.v"
if cmp -s "$model" "$work/odd.v"; then
    fail "the CRY assignment of the model was not found"
elif ! model_levels "$work/odd.v" "$work/odd.txt"; then
    fail "the changed model did not give 32 vectors"
else
    expect_differ "a model with the odd compressor's CRY" "$work/plan.txt" "$work/odd.txt"
fi

finish
