#!/bin/bash
# Worst netlist inside the finger limit

set -uo pipefail

test_name=test_worst
source "$(dirname "${BASH_SOURCE[0]}")/checks.sh"
cases=$root/tests/cases/limits
cell=worst_fingers

# Compare the committed netlist with its generator
echo "test_worst: regenerating $cell.spice"
if python3 "$cases/$cell.py" > "$work/$cell.spice" && cmp -s "$work/$cell.spice" "$cases/$cell.spice"; then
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

# Draw it: a layout or a routing error are both an end, anything else is a fault
draw_case $cell "$cases/$cell.spice" "$work/build"
if [[ $status -eq 0 ]]; then
    check_views $cell "$build"
elif [[ $status -eq 1 ]] && grep -q "^ocstrip: $cell: route: routing " "$work/stderr"; then
    pass "$cell ends with a routing error that names the cell and the stage"
    check_no_files $cell "$build"
else
    fail "$cell ended with status $status and no routing error"
fi

finish
