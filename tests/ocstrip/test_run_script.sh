#!/bin/bash
# run.sh under a signal and with awkward paths

set -uo pipefail

test_name=test_run_script
source "$(dirname "${BASH_SOURCE[0]}")/checks.sh"

# Poll a condition a fixed number of times, 0.05 s apart
poll() {
    local tries=$1
    shift
    for ((try = 0; try < tries; try++)); do
        "$@" && return 0
        sleep 0.05
    done
    return 1
}

magic_child() { magic=$(pgrep -P "$runner" | head -n 1); [[ -n $magic ]]; }
gone() { ! kill -0 "$1" 2> /dev/null; }

# Stop run.sh while Magic orders the worst netlist
cell=worst_fingers
build=$work/stopped
plant_views $cell "$build"
echo "test_run_script: starting $cell and stopping run.sh once Magic runs"
"$root/ocstrip/run.sh" "$cell" "$root/tests/cases/limits/$cell.spice" "$build" > "$work/stdout" 2> "$work/stderr" &
runner=$!
magic=
if poll 400 magic_child; then
    pass "Magic started as process $magic"

    # give Magic time to reach the ordering before the signal
    sleep 1
    kill -TERM "$runner"
    wait "$runner"
    status=$?
    sed 's/^/    /' "$work/stdout" "$work/stderr"
    if [[ $status -eq 143 ]]; then
        pass "run.sh exits with status 143 on TERM"
    else
        fail "run.sh exits with status $status on TERM"
    fi
    if poll 100 gone "$magic"; then
        pass "Magic (process $magic) has ended"
    else
        fail "Magic (process $magic) still runs after run.sh was stopped"
        kill -KILL "$magic" 2> /dev/null
    fi
    if grep -q "^ocstrip: $cell: start: stopped by a signal" "$work/stderr"; then
        pass "the message names the cell and says it was stopped"
    else
        fail "no 'ocstrip: $cell: start: stopped by a signal' message"
    fi
    check_dropped "the stopped $cell" $cell "$build"
else
    fail "Magic did not start under run.sh"
    kill -TERM "$runner" 2> /dev/null
    wait "$runner"
fi

# Build into a folder whose path holds a space and a brace
folder="$work/a b{c}"
mkdir -p "$folder"
cp "$root/tests/cases/ocstrip/good_inverter.spice" "$folder/"
echo "test_run_script: drawing good_inverter into '$folder/build'"
if "$root/ocstrip/run.sh" good_inverter "$folder/good_inverter.spice" "$folder/build" > "$work/stdout" 2> "$work/stderr"; then
    pass "good_inverter builds from and into a path with a space and a brace"
else
    fail "good_inverter fails in a path with a space and a brace"
    sed 's/^/    /' "$work/stderr"
fi
check_views good_inverter "$folder/build"
if [[ -s $folder/build/log/ocstrip.good_inverter.log ]]; then
    pass "good_inverter kept Magic's log"
else
    fail "good_inverter kept no log"
fi

finish
