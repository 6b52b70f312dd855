#!/bin/bash
# Cell netlist from xschem

set -euo pipefail

if [[ $# -ne 2 ]]; then
    echo "usage: views/netlist.sh CELL OUTDIR" >&2
    exit 2
fi
cell=$1
outdir=$2
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
schematic=cells/$cell/$cell.sch

fail() {
    echo "netlist: $cell: $*" >&2
    exit 1
}

# check inputs
[[ -f $root/$schematic ]] || fail "schematic $schematic not found"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
[[ -f $rcfile ]] || fail "xschemrc not found at $rcfile"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# run xschem with a private HOME
# xschem exits without a netlist when HOME has no .xschem folder, and a
# private one also keeps a user's own xschemrc out of the result. Undo is kept
# in memory because many xschem runs started within one second lose netlists.
mkdir -p "$work/home/.xschem" "$work/out"
status=0
(cd "$work" && HOME=$work/home xschem -n -s -q -x \
    --rcfile "$rcfile" \
    --tcl 'set undo_type memory; set lvs_netlist 1' \
    -o "$work/out" "$root/$schematic") >"$work/xschem.log" 2>&1 || status=$?
if [[ $status -ne 0 ]]; then
    cat "$work/xschem.log" >&2
    fail "xschem failed on $schematic with exit status $status"
fi
raw=$work/out/$cell.spice
if [[ ! -s $raw ]]; then
    cat "$work/xschem.log" >&2
    fail "xschem wrote no netlist for $schematic"
fi
if grep -q 'IS MISSING' "$raw"; then
    grep 'IS MISSING' "$raw" >&2
    fail "symbols missing in $schematic"
fi

# replace the absolute schematic path with the one in the repository
head -n 1 "$raw" | grep -q '^\*\* sch_path: ' || fail "first line of the netlist is not the sch_path line"
{
    echo "** sch_path: $schematic"
    tail -n +2 "$raw"
} >"$work/$cell.spice"
if grep -qF "$root" "$work/$cell.spice"; then
    fail "netlist still holds the path $root"
fi

# check the subcircuit and its port order
subckt=$(awk -v cell="$cell" '$1 == ".subckt" && $2 == cell { print; exit }' "$work/$cell.spice")
[[ -n $subckt ]] || fail "netlist has no .subckt line for $cell"
ports=$(echo "$subckt" | cut -d ' ' -f 3-)
[[ -n $ports ]] || fail "the .subckt line has no ports"
directions=$(awk '$1 == "*.PININFO" { for (i = 2; i <= NF; i++) print $i; exit }' "$work/$cell.spice")
order=
for port in $ports; do
    direction=$(printf '%s\n' "$directions" | awk -F: -v port="$port" '$1 == port { print $2 }')
    case $port:$direction in
        VDD:B) order+=P ;;
        VSS:B) order+=G ;;
        *:I) order+=I ;;
        *:O) order+=O ;;
        *) fail "port $port has no input or output direction" ;;
    esac
done
[[ $order =~ ^I+O+PG$ ]] || fail "ports $(echo $ports) are not inputs, outputs, VDD, VSS"

# move the result into place
mkdir -p "$outdir"
cp "$work/$cell.spice" "$outdir/.$cell.spice.$$"
mv -f "$outdir/.$cell.spice.$$" "$outdir/$cell.spice"
echo "netlist: $cell: wrote $outdir/$cell.spice"
