#!/bin/sh
# Run ocstrip on one cell inside Magic
set -u
if [ $# -lt 2 ] || [ $# -gt 3 ]; then
    echo "usage: ocstrip/run.sh CELL NETLIST [BUILD]" >&2
    exit 2
fi
cell=$1
netlist=$2
build=${3:-build}
root=$(cd "$(dirname "$0")/.." && pwd)
rc="${PDK_ROOT:-}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
if [ ! -r "$rc" ]; then
    echo "ocstrip: $cell: start: cannot read the kit's magicrc under PDK_ROOT" >&2
    exit 1
fi
mkdir -p "$build/log"
log="$build/log/ocstrip.$cell.log"

# Magic reads the commands from standard input and prints its own banner, so keep that in the log
printf 'set ocs_args {%s %s %s}\nsource {%s/ocstrip/ocstrip.tcl}\n' "$cell" "$netlist" "$build" "$root" \
    | magic -dnull -noconsole -rcfile "$rc" > "$log" 2>&1
status=$?
if [ $status -ne 0 ]; then
    grep '^ocstrip: ' "$log" >&2
    exit 1
fi
grep '^ocstrip: ' "$log"
if ! grep -q "^ocstrip: $cell: .* transistors" "$log"; then
    echo "ocstrip: $cell: start: Magic ended without a result (see $log)" >&2
    exit 1
fi
