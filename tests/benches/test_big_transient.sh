#!/bin/bash
# Timed compressor transient checks

set -uo pipefail

test_name=test_big_transient
source "$(dirname "${BASH_SOURCE[0]}")/../ocstrip/checks.sh"
bench=$root/benches/big_transient.sh
fake=$root/tests/cases/benches/fake_cmp.spice

# Run the bench, keeping its status and output
run_bench() {
    local label=$1
    shift
    echo "$test_name: running the bench on case $label"
    "$bench" "$@" > "$work/$label.out" 2>&1
    status=$?
    sed 's/^/    /' "$work/$label.out"
}

# A cell whose SUM follows A gives 14 delays and a time
run_bench fake "$fake" fake_cmp "$work/fake"
if [[ $status -eq 0 ]] && grep -q '^big_transient: fake_cmp: one transient, 7 copies, [0-9.]* s wall$' "$work/fake.out"; then
    pass "a cell whose SUM follows A gives a time"
else
    fail "a cell whose SUM follows A gives status $status"
fi
if [[ $(grep -c '^\(rise\|fall\)[1-7] *= *[0-9]' "$work/fake.out") -eq 14 ]]; then
    pass "the bench prints 14 delays"
else
    fail "the bench does not print 14 delays"
fi

# Delays that grow with the load, rise and fall alike
delays_grow=$(awk '$1 ~ /^(rise|fall)[1-7]$/ { edge = substr($1, 1, 4); load = substr($1, 5) + 0; d[edge, load] = $3 }
    END {
        ok = 1
        for (l = 2; l <= 7; l++)
            if (d["rise", l] <= d["rise", l - 1] || d["fall", l] <= d["fall", l - 1]) ok = 0
        print ok
    }' "$work/fake.out")
if [[ $delays_grow == 1 ]]; then
    pass "the delays grow with the load on both edges"
else
    fail "the delays do not grow with the load on both edges"
fi

# A cell whose SUM never moves leaves delays unmeasured
sed 's/^MP2 SUM AN /MP2 SUM VSS /; s/^MN2 SUM AN /MN2 SUM VDD /' "$fake" > "$work/stuck.spice"
run_bench stuck "$work/stuck.spice" fake_cmp "$work/stuck"
if [[ $status -eq 1 ]] && grep -q "delays measured" "$work/stuck.out"; then
    pass "a SUM that never moves fails with the count of delays measured"
else
    fail "a SUM that never moves gives status $status"
fi

# A missing netlist, a cut one and a wrong argument count fail
run_bench missing "$work/none.spice" fake_cmp "$work/missing"
if [[ $status -eq 1 ]] && grep -q "big_transient: fake_cmp: netlist .* not found" "$work/missing.out"; then
    pass "a missing netlist fails and names the cell"
else
    fail "a missing netlist gives status $status"
fi
head -n 4 "$fake" > "$work/cut.spice"
run_bench cut "$work/cut.spice" fake_cmp "$work/cut"
if [[ $status -eq 1 ]]; then
    pass "a netlist cut after its fourth line fails"
else
    fail "a netlist cut after its fourth line gives status $status"
fi
run_bench usage "$fake" fake_cmp
if [[ $status -eq 2 ]]; then
    pass "two arguments give the usage error"
else
    fail "two arguments give status $status"
fi

finish
