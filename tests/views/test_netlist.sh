#!/bin/bash
# Netlist stage test

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cell=${1:-ocs_xnx2_1}
failures=0

pass() { echo "test_netlist: ok: $*"; }
fail() { echo "test_netlist: FAIL: $*"; failures=$((failures + 1)); }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# copy cells and views into two folders of different depth
first=$work/a
second=$work/deeper/clone/b
for copy in "$first" "$second"; do
    mkdir -p "$copy"
    cp -r "$root/cells" "$root/views" "$copy/"
done
echo "test_netlist: copies in $first and $second"

# netlist the cell in both copies with an empty HOME
for copy in "$first" "$second"; do
    home=$(mktemp -d "$work/home.XXXX")
    echo "test_netlist: netlisting $cell in $copy"
    if ! (cd "$copy" && HOME=$home views/netlist.sh "$cell" build/netlist); then
        fail "netlist.sh $cell in $copy"
    fi
done

# compare the two netlists byte for byte
netlist=build/netlist/$cell.spice
if [[ -f $first/$netlist && -f $second/$netlist ]]; then
    if cmp "$first/$netlist" "$second/$netlist"; then
        pass "$cell netlists are equal in both folders"
    else
        diff "$first/$netlist" "$second/$netlist" || true
        fail "$cell netlists differ between folders"
    fi

    # check the path line and the subcircuit line
    if [[ $(head -n 1 "$first/$netlist") == "** sch_path: cells/$cell/$cell.sch" ]]; then
        pass "first line holds the path in the repository"
    else
        fail "first line is $(head -n 1 "$first/$netlist")"
    fi
    if grep -q "^\.subckt $cell .* VDD VSS\$" "$first/$netlist"; then
        pass "subcircuit line is active and ends in VDD VSS"
    else
        fail "no active .subckt $cell line ending in VDD VSS"
    fi

    # compare with the committed view
    if [[ -f $root/cells/$cell/$cell.spice ]]; then
        if cmp -s "$first/$netlist" "$root/cells/$cell/$cell.spice"; then
            pass "committed cells/$cell/$cell.spice is up to date"
        else
            fail "committed cells/$cell/$cell.spice differs from the rebuilt netlist"
        fi
    fi
else
    fail "netlist missing after netlist.sh"
fi

# run on a missing schematic
echo "test_netlist: netlisting a missing schematic"
status=0
(cd "$first" && HOME=$(mktemp -d "$work/home.XXXX") views/netlist.sh ocs_missing_1 build/missing) \
    >"$work/missing.log" 2>&1 || status=$?
cat "$work/missing.log"
if [[ $status -eq 0 ]]; then
    fail "netlist.sh succeeded on a missing schematic"
elif ! grep -q '^netlist: ocs_missing_1: .*not found' "$work/missing.log"; then
    fail "message does not name the netlist step, the cell and the missing schematic"
else
    pass "missing schematic stops with a message"
fi
if [[ -e $first/build/missing/ocs_missing_1.spice ]]; then
    fail "missing schematic left an output file"
else
    pass "missing schematic left no output file"
fi

if [[ $failures -ne 0 ]]; then
    echo "test_netlist: $failures failed"
    exit 1
fi
echo "test_netlist: all passed"
