# Shared checks of the shell tests
# Set test_name before sourcing; this sets root, work, pass, fail and finish

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
passed=0
failures=0
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

pass() { echo "$test_name: ok: $*"; passed=$((passed + 1)); }
fail() { echo "$test_name: FAIL: $*"; failures=$((failures + 1)); }

# Give the stale files planted for one cell, one in each folder that ocstrip writes
stale_files() {
    echo "mag/$1.mag gds/$1.gds lef/$1.lef report/$1.order tmp/ocstrip.$1/$1.mag"
}

# Plant stale views of a cell, and of a second cell named CELL_kept that a failed run must not touch
plant_views() {
    local cell=$1 build=$2 name file
    for name in "$cell" "${cell}_kept"; do
        for file in $(stale_files "$name"); do
            mkdir -p "$(dirname "$build/$file")"
            echo "stale view of $name" > "$build/$file"
        done
    done
    echo "$test_name: planted stale views of $cell and ${cell}_kept in $build"
}

# Check that a failed run dropped the cell's stale views, kept the other cell's and wrote nothing else
check_dropped() {
    local label=$1 cell=$2 build=$3 kept=${2}_kept file survived= removed= left=
    for file in $(stale_files "$cell") tmp/ocstrip.$cell; do
        if [[ -e $build/$file ]]; then
            survived+=" $file"
        fi
    done
    if [[ -z $survived ]]; then
        pass "$label drops every stale view of $cell"
    else
        fail "$label leaves the stale$survived"
    fi

    for file in $(stale_files "$kept"); do
        if [[ ! -s $build/$file ]]; then
            removed+=" $file"
        fi
    done
    if [[ -z $removed ]]; then
        pass "$label keeps the views of $kept"
    else
        fail "$label removes$removed of another cell"
    fi

    while IFS= read -r file; do
        if [[ " $(stale_files "$cell") $(stale_files "$kept") " != *" $file "* ]]; then
            left+=" $file"
        fi
    done < <(cd "$build" && find . -type f -printf '%P\n')
    if [[ -z $left ]]; then
        pass "$label writes no other file in its build folder"
    else
        fail "$label leaves$left"
    fi
}

# Check that a built cell has its four views
check_views() {
    local cell=$1 build=$2 view
    for view in mag/$cell.mag gds/$cell.gds lef/$cell.lef report/$cell.order; do
        if [[ -s $build/$view ]]; then
            pass "$cell wrote $view"
        else
            fail "$cell did not write $view"
        fi
    done
}

# Draw one cell into a build folder, keeping its status and output
draw_case() {
    local cell=$1 netlist=$2 start=$SECONDS
    build=$3
    echo "$test_name: drawing $cell into $build"
    "$root/ocstrip/run.sh" "$cell" "$netlist" "$build" > "$work/stdout" 2> "$work/stderr"
    status=$?
    echo "$test_name: run.sh ended with status $status after $((SECONDS - start)) s"
    sed 's/^/    /' "$work/stdout" "$work/stderr"
}

# Give a count with its noun
counted() {
    if [[ $1 -eq 1 ]]; then
        echo "1 $2"
    else
        echo "$1 $3"
    fi
}

# Compare the routing failure in a run's stderr with the shared nodes that signoff/pending gives
# Only a result no worse than the figure prints the line that tests/misses holds. More shared
# nodes, another stage or another message fails with a line of its own.
check_pending() {
    local cell=$1 pending=$2 file=$3 line shared splits passes
    local pattern="^routing failed in [0-9]+ placements? unsplit of [0-9]+ orders?, and last for order [0-9]+, (near|far) fingers, with ([0-9]+) splits? after ([0-9]+) pass(es)? \\(([0-9]+) nodes? shared\\)\$"
    line=$(grep -m 1 "^ocstrip: $cell: " "$file")
    if [[ -z $line ]]; then
        fail "$cell failed without an ocstrip message, so its result cannot be compared with signoff/pending"
        return
    fi
    line=${line#"ocstrip: $cell: "}
    if [[ $line != "route: "* ]]; then
        fail "$cell failed at another stage than the pending routing failure: $line"
        return
    fi
    line=${line#"route: "}
    if [[ $line != "routing failed in "* ]]; then
        fail "$cell failed in routing with another message than the pending one: $line"
        return
    fi
    if [[ $line == *" found no path)" ]]; then
        fail "$cell failed in routing on a net with no path, not on shared nodes: $line"
        return
    fi
    if [[ ! $line =~ $pattern ]]; then
        fail "$cell: cannot read the count of shared nodes from: $line"
        return
    fi

    # Compare the count with the figure
    splits=${BASH_REMATCH[2]}
    passes=${BASH_REMATCH[3]}
    shared=${BASH_REMATCH[5]}
    echo "$test_name: $cell keeps $(counted "$shared" "shared node" "shared nodes") after" \
        "$(counted "$splits" split splits) and $(counted "$passes" pass passes), and signoff/pending gives $pending"
    if [[ $shared -gt $pending ]]; then
        fail "$cell is worse than signoff/pending: $shared shared nodes, more than $pending"
        return
    fi
    if [[ $shared -lt $pending ]]; then
        echo "$test_name: note: $cell keeps fewer shared nodes than its figure; lower the figure in this test and in signoff/pending together"
    fi
    fail "$cell is not routed, no worse than its figure in signoff/pending"
}

# Draw a case into the work folder and check its views, or fail
# A case that is a listed miss gives the shared nodes of its pending row as a third argument.
draw_and_check() {
    local cell=$1 netlist=$2 pending=${3:-}
    draw_case "$cell" "$netlist" "$work/build"
    if [[ $status -eq 0 ]]; then
        check_views "$cell" "$build"
        sed 's/^/    /' "$build/report/$cell.order" | head -12
    elif [[ -n $pending ]]; then
        check_pending "$cell" "$pending" "$work/stderr"
    else
        fail "$cell was not drawn"
    fi
}

# Print the counts and give the status
finish() {
    echo "$test_name: $passed passed, $failures failed"
    [[ $failures -eq 0 ]]
}
