#!/bin/bash
# Compressor transient timing

set -uo pipefail
if [[ $# -ne 3 ]]; then
    echo "usage: benches/big_transient.sh NETLIST CELL RUNFOLDER" >&2
    exit 2
fi
netlist=$1 cell=$2 run=$3
if [[ ! -s $netlist ]]; then
    echo "big_transient: $cell: netlist $netlist not found" >&2
    exit 1
fi
mkdir -p "$run/home"
vdd=1.08
# slowest transition of the kit's 7 by 7 grid, 20% to 80%, as a straight 0 to 100% ramp
ramp_ps=$(awk 'BEGIN { printf "%d", 2507.4 / 0.6 }')
loads="0.001 0.0234 0.039 0.0648 0.108 0.18 0.3"

# Write the one-thread set-up with the kit's models
{
    cat "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    echo "set num_threads=1"
} >"$run/.spiceinit"
sed 's/^M/XM/' "$netlist" >"$run/$cell.spice"

# Write one copy a load, A ramped at the slowest transition and the other inputs low
{
    echo "$cell transient at the slow corner, seven loads, slowest input transition"
    echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss"
    echo ".include $cell.spice"
    echo ".temp 125"
    echo "vsupply vdd 0 $vdd"
    echo "va a 0 pwl(0 0 1n 0 $((1000 + ramp_ps))p $vdd 20n $vdd $((20000 + ramp_ps))p 0)"
    index=0
    for load in $loads; do
        index=$((index + 1))
        echo "x$index a 0 0 0 0 sum$index cry$index cout$index vdd 0 $cell"
        echo "cload$index sum$index 0 ${load}p"
        echo "cpin_cry$index cry$index 0 1f"
        echo "cpin_cout$index cout$index 0 1f"
        echo ".meas tran rise$index trig v(a) val=$(awk -v v=$vdd 'BEGIN { print v / 2 }') rise=1 targ v(sum$index) val=$(awk -v v=$vdd 'BEGIN { print v / 2 }') rise=1"
        echo ".meas tran fall$index trig v(a) val=$(awk -v v=$vdd 'BEGIN { print v / 2 }') fall=1 targ v(sum$index) val=$(awk -v v=$vdd 'BEGIN { print v / 2 }') fall=1"
    done
    echo ".tran 10p 40n"
    echo ".end"
} >"$run/deck.sp"

# Run and report the wall time
start=$(date +%s.%N)
if ! (cd "$run" && HOME=$run/home PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp) >"$run/ngspice.log" 2>&1; then
    tail -n 20 "$run/ngspice.log" >&2
    echo "big_transient: $cell: ngspice failed" >&2
    exit 1
fi
end=$(date +%s.%N)
measured=$(grep -c '^\(rise\|fall\)[0-9] *= ' "$run/ngspice.log")
if [[ $measured -ne 14 ]]; then
    echo "big_transient: $cell: $measured of 14 delays measured" >&2
    exit 1
fi
grep '^\(rise\|fall\)[0-9] *= ' "$run/ngspice.log"
awk -v s="$start" -v e="$end" -v c="$cell" 'BEGIN { printf "big_transient: %s: one transient, 7 copies, %.1f s wall\n", c, e - s }'
