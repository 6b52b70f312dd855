# Shared checks of the ocstrip shell tests
# Set test_name before sourcing; this sets root, work, pass, fail and finish

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
passed=0
failures=0
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

pass() { echo "$test_name: ok: $*"; passed=$((passed + 1)); }
fail() { echo "$test_name: FAIL: $*"; failures=$((failures + 1)); }

# Check that a build folder holds no file at all
check_no_files() {
    local label=$1 build=$2 left
    left=$(find "$build" -type f -print 2> /dev/null | tr '\n' ' ')
    if [[ -z ${left// /} ]]; then
        pass "$label leaves no file in its build folder"
    else
        fail "$label leaves $left"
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

# Print the counts and give the status
finish() {
    echo "$test_name: $passed passed, $failures failed"
    [[ $failures -eq 0 ]]
}
