#!/bin/bash
# 56-transistor case drawn in one row

set -uo pipefail

test_name=test_fa56
source "$(dirname "${BASH_SOURCE[0]}")/checks.sh"
cell=ocs_case_fa56
netlist=$root/tests/cases/cells/$cell/$cell.spice

# Draw the two adders that share their inputs
build=$work/build
echo "test_fa56: drawing $cell into $build"
"$root/ocstrip/run.sh" "$cell" "$netlist" "$build" > "$work/stdout" 2> "$work/stderr"
status=$?
echo "test_fa56: run.sh ended with status $status"
sed 's/^/    /' "$work/stdout" "$work/stderr"
if [[ $status -eq 0 ]]; then
    check_views $cell "$build"
    sed 's/^/    /' "$build/report/$cell.order" | head -12
else
    fail "$cell was not drawn"
fi

finish
