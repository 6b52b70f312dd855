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

# Keep Magic's log outside the build folder until the cell is built
work=$(mktemp -d "${TMPDIR:-/tmp}/ocstrip.XXXXXX") || exit 1
log=$work/magic.log
magic_pid=

# Drop this cell's views, so that no partial or stale view is left
drop_views() {
    rm -rf "$build/tmp/ocstrip.$cell"
    rmdir "$build/tmp" 2>/dev/null
    for view in mag/$cell.mag gds/$cell.gds lef/$cell.lef report/$cell.order; do
        rm -f "$build/$view"
    done
}

# End Magic with this script, because Magic does not notice that its parent has gone
stop() {
    trap - INT TERM HUP
    if [ -n "$magic_pid" ]; then
        kill -TERM "$magic_pid" 2>/dev/null
        wait "$magic_pid" 2>/dev/null
    fi
    drop_views
    rm -rf "$work"
    echo "ocstrip: $cell: start: stopped by a signal; Magic was ended and no view was kept" >&2
    exit 143
}
trap stop INT TERM HUP

# Pass names through the environment, so that a space or a brace in a path reaches Tcl whole
cat > "$work/commands.tcl" <<'EOF'
set ocs_args [list $::env(OCS_CELL) $::env(OCS_NETLIST) $::env(OCS_BUILD)]
source [file join $::env(OCS_ROOT) ocstrip ocstrip.tcl]
EOF

# Magic reads the commands from standard input and prints its own banner, so keep that in the log
OCS_CELL=$cell OCS_NETLIST=$netlist OCS_BUILD=$build OCS_ROOT=$root \
    magic -dnull -noconsole -rcfile "$rc" < "$work/commands.tcl" > "$log" 2>&1 &
magic_pid=$!
wait "$magic_pid"
status=$?
magic_pid=

# Report a failure from the log, which is then dropped with the views
if [ $status -ne 0 ] || ! grep -q "^ocstrip: $cell: .* transistors" "$log"; then
    if grep -q '^ocstrip: ' "$log"; then
        grep '^ocstrip: ' "$log" >&2
    else
        echo "ocstrip: $cell: start: Magic ended with status $status and no result; the end of its log follows" >&2
        tail -n 20 "$log" >&2
    fi
    if [ -n "${OCS_DEBUG:-}" ]; then
        cat "$log" >&2
    fi
    drop_views
    rm -rf "$work"
    exit 1
fi
grep '^ocstrip: ' "$log"
mkdir -p "$build/log"
mv "$log" "$build/log/ocstrip.$cell.log"
rm -rf "$work"
