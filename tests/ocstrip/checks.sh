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

# Draw a case into the work folder and check its views, or fail
draw_and_check() {
    local cell=$1 netlist=$2
    draw_case "$cell" "$netlist" "$work/build"
    if [[ $status -eq 0 ]]; then
        check_views "$cell" "$build"
        sed 's/^/    /' "$build/report/$cell.order" | head -12
    else
        fail "$cell was not drawn"
    fi
}

# Print the counts and give the status
finish() {
    echo "$test_name: $passed passed, $failures failed"
    [[ $failures -eq 0 ]]
}
