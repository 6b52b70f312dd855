#!/bin/bash
# Worst netlist inside the finger limit

set -uo pipefail

test_name=test_worst
source "$(dirname "${BASH_SOURCE[0]}")/checks.sh"
cases=$root/tests/cases/limits
cell=worst_fingers

# Stop unless the Python that make chose is set and runs
if [[ -z ${PYTHON:-} ]]; then
    echo "test_worst: PYTHON is not set; run the tests through make, or set PYTHON" >&2
    exit 1
fi
if ! $PYTHON -c pass; then
    echo "test_worst: PYTHON ($PYTHON) does not run" >&2
    exit 1
fi

# Compare the committed netlist with its generator
echo "test_worst: regenerating $cell.spice with $PYTHON"
if $PYTHON "$cases/$cell.py" > "$work/$cell.spice" && cmp -s "$work/$cell.spice" "$cases/$cell.spice"; then
    pass "$cell.spice is what $cell.py writes"
else
    fail "$cell.spice differs from what $cell.py writes"
fi

# Count its fingers and columns against the limit
cat > "$work/count.tcl" <<'TCL'
lassign $argv root path cell
foreach file {tech/rules.tcl tech/template.tcl ocstrip/netlist.tcl ocstrip/fold.tcl
    ocstrip/order.tcl ocstrip/place.tcl} {
    source [file join $root $file]
}
place::derive
set netlist [netlist::read $path $cell]
set fingers [fold::fingers [dict get $netlist devices] [place::limits]]
puts "[llength $fingers] [llength [order::pair $fingers]] $fold::limit"
TCL
counts=$(tclsh "$work/count.tcl" "$root" "$cases/$cell.spice" "$cell" 2>&1)
echo "test_worst: fingers, columns and limit: $counts"
read -r fingers columns limit <<< "$counts"
if [[ $fingers =~ ^[0-9]+$ && $fingers == "$limit" && $columns == "$fingers" ]]; then
    pass "$cell folds into $fingers fingers, exactly the limit, each in a column of its own"
else
    fail "$cell is not $limit fingers in as many columns: $counts"
fi

# Draw it over stale views: it must stop at the bound of grid visits and keep no view
bound="ocstrip: $cell: route: routing stopped at the limit of 16000000 grid visits"
plant_views $cell "$work/build"
draw_case $cell "$cases/$cell.spice" "$work/build"
if [[ $status -eq 1 ]]; then
    pass "$cell ends with status 1"
else
    fail "$cell ends with status $status, not 1"
fi
if grep -q "^$bound" "$work/stderr"; then
    pass "$cell stops with '$bound'"
else
    fail "$cell does not stop with '$bound'"
fi
check_dropped $cell $cell "$build"

finish
