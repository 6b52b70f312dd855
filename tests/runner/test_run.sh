#!/bin/bash
# Test runner checks

set -uo pipefail

test_name=test_run
source "$(dirname "${BASH_SOURCE[0]}")/../ocstrip/checks.sh"

if [[ -z ${PYTHON:-} ]]; then
    echo "test_run: PYTHON is not set; run the tests through make, or set PYTHON" >&2
    exit 1
fi

# Run a copy of the runner, so that its logs stay in the scratch folder
mkdir -p "$work/tests"
cp "$root/tests/run.sh" "$work/tests/run.sh"

# Run the runner on one case's list and misses, keeping its status and output
run_case() {
    local label=$1 list=$2 misses=$3
    shift 3
    mkdir -p "$work/$label"
    printf '%s\n' "$list" > "$work/$label/list"
    printf '%s\n' "$misses" > "$work/$label/misses"
    echo "test_run: running the runner on case $label"
    (cd "$work/$label" && "$@" bash "$work/tests/run.sh" list misses) > "$work/$label/output" 2>&1
    status=$?
    output=$work/$label/output
    sed 's/^/    /' "$output"
}

# Check the runner's status for the current case
expect_status() {
    local label=$1 expected=$2
    if [[ $status -eq $expected ]]; then
        pass "$label: the runner exits with status $expected"
    else
        fail "$label: the runner exits with status $status, not $expected"
    fi
}

# Check that the runner's output holds a line, or does not
expect_output() {
    local label=$1 text=$2
    if grep -qF -- "$text" "$output"; then
        pass "$label: the output holds '$text'"
    else
        fail "$label: the output lacks '$text'"
    fi
}
reject_output() {
    local label=$1 text=$2
    if grep -qF -- "$text" "$output"; then
        fail "$label: the output holds '$text'"
    else
        pass "$label: the output does not hold '$text'"
    fi
}

# Count a listed test that fails with its own message as a listed miss
run_case own_message \
    "plain   bash -c 'echo plain test; exit 0'
bounded bash -c 'echo ocstrip: fake: route: routing stopped at the limit of 7 grid visits; exit 1'" \
    "# fake reaches the visit limit
bounded ocstrip: fake: route: routing stopped at the limit of 7 grid visits" \
    env
expect_status own_message 0
expect_output own_message "listed miss: fake reaches the visit limit"
expect_output own_message "   | ocstrip: fake: route: routing stopped at the limit of 7 grid visits"
expect_output own_message "listed misses: 1"
expect_output own_message "1 passed, 0 failed"

# Give each test's wall time in whole seconds on its header line
if grep -qE "^== plain: bash -c 'echo plain test; exit 0' \([0-9]+ s\)$" "$output"; then
    pass "own_message: the header of plain gives its time"
else
    fail "own_message: the header of plain lacks its time in whole seconds"
fi

# Count a listed test that fails with another message as a failure
run_case other_message \
    "bounded bash -c 'echo ocstrip: fake: start: cannot read the kit magicrc; exit 1'" \
    "# fake reaches the visit limit
bounded ocstrip: fake: route: routing stopped at the limit of 7 grid visits" \
    env
expect_status other_message 1
expect_output other_message "bounded is listed in misses but failed without its message"
expect_output other_message "   | ocstrip: fake: start: cannot read the kit magicrc"
expect_output other_message "listed misses: 0"
expect_output other_message "0 passed, 1 failed"

# Count a listed test that cannot start as a failure, even when its log holds the message
printf 'echo never runs\n' > "$work/not_executable.sh"
chmod 644 "$work/not_executable.sh"
run_case cannot_start \
    "missing    no_such_command_for_the_runner
unreadable $work/not_executable.sh" \
    "# fake commands that do not start
missing    command not found
unreadable Permission denied" \
    env
expect_status cannot_start 1
expect_output cannot_start "FAIL (status 127, the command could not start"
expect_output cannot_start "FAIL (status 126, the command could not start"
expect_output cannot_start "missing is listed in misses but failed without its message"
expect_output cannot_start "unreadable is listed in misses but failed without its message"
reject_output cannot_start "listed miss:"
expect_output cannot_start "0 passed, 2 failed"

# Count a listed test that passes as a failure, which asks for its rows to be removed
run_case listed_pass \
    "fixed bash -c 'echo routing done; exit 0'" \
    "# fake was not routed
fixed routing stopped" \
    env
expect_status listed_pass 1
expect_output listed_pass "FAIL (status 0, but listed in misses)"
expect_output listed_pass "fixed is listed in misses but passed; remove its row there and its row in signoff/pending in the same change"
reject_output listed_pass "   pass"
expect_output listed_pass "0 passed, 1 failed"

# Give the line that follows a test's heading in the runner's output
outcome() {
    grep -A 1 -- "^== $1: " "$output" | sed -n 2p
}

# Print the listed line of a routing case only when it keeps no more shared nodes than its figure
mkdir -p "$work/tests/ocstrip"
cp "$root/tests/ocstrip/checks.sh" "$work/tests/ocstrip/checks.sh"
cat > "$work/tests/pending_case.sh" << 'EOF'
test_name=test_fake
source "$(dirname "${BASH_SOURCE[0]}")/ocstrip/checks.sh"
printf 'magic: loading the technology\n%s\n' "$1" > "$work/stderr"
check_pending ocs_fake 7 "$work/stderr"
finish
EOF
failure="ocstrip: ocs_fake: route: routing failed in 4 placements unsplit of 2 orders, and last for order 1, far fingers, with 22 splits after 41 passes"
listed_line="test_fake: FAIL: ocs_fake is not routed, no worse than its figure in signoff/pending"
pending_list=
pending_misses=
for row in \
    "equal|$failure (7 nodes shared)" \
    "fewer|$failure (1 node shared)" \
    "more|$failure (80 nodes shared)" \
    "no_path|$failure (net B found no path)" \
    "unread|$failure (many nodes shared)" \
    "visits|ocstrip: ocs_fake: route: routing stopped at the limit of 7 grid visits" \
    "stage|ocstrip: ocs_fake: order: no order of the fingers fits" \
    "silent|Segmentation fault"; do
    pending_list+="${row%%|*} bash tests/pending_case.sh '${row#*|}'"$'\n'
    pending_misses+="# fake keeps 7 shared nodes"$'\n'"${row%%|*} $listed_line"$'\n'
done
run_case pending "$pending_list" "$pending_misses" env
expect_status pending 1
for name in equal fewer; do
    if [[ $(outcome $name) == "   listed miss: fake keeps 7 shared nodes" ]]; then
        pass "pending: $name is a listed miss"
    else
        fail "pending: $name is not a listed miss but '$(outcome $name)'"
    fi
done
for name in more no_path unread visits stage silent; do
    if [[ $(outcome $name) == "   FAIL (status 1, log: build/log/test.$name.log)" ]]; then
        pass "pending: $name is a failure"
    else
        fail "pending: $name is not a failure but '$(outcome $name)'"
    fi
done
expect_output pending "   | $listed_line"
expect_output pending "   | test_fake: FAIL: ocs_fake is worse than signoff/pending: 80 shared nodes, more than 7"
expect_output pending "   | test_fake: FAIL: ocs_fake failed in routing on a net with no path, not on shared nodes"
expect_output pending "   | test_fake: FAIL: ocs_fake: cannot read the count of shared nodes from: routing failed in"
expect_output pending "   | test_fake: FAIL: ocs_fake failed in routing with another message than the pending one: routing stopped"
expect_output pending "   | test_fake: FAIL: ocs_fake failed at another stage than the pending routing failure: order: no order"
expect_output pending "   | test_fake: FAIL: ocs_fake failed without an ocstrip message"
expect_output pending "listed misses: 2"
expect_output pending "0 passed, 6 failed"

# Check the counts and the note in the logs of the listed misses, since the runner shows one line
output=$work/build/log/test.equal.log
expect_output equal "test_fake: ocs_fake keeps 7 shared nodes after 22 splits and 41 passes, and signoff/pending gives 7"
reject_output equal "note:"
output=$work/build/log/test.fewer.log
expect_output fewer "test_fake: ocs_fake keeps 1 shared node after 22 splits and 41 passes, and signoff/pending gives 7"
expect_output fewer "test_fake: note: ocs_fake keeps fewer shared nodes than its figure"
for name in more no_path unread visits stage silent; do
    output=$work/build/log/test.$name.log
    reject_output $name "$listed_line"
done

# Count a test that is not listed and fails as a failure
run_case unlisted_failure \
    "broken bash -c 'echo broken; exit 3'" \
    "# no test fails now" \
    env
expect_status unlisted_failure 1
expect_output unlisted_failure "FAIL (status 3, log: build/log/test.broken.log)"
expect_output unlisted_failure "0 passed, 1 failed"

# Fail on a misses row that names no test of the list
run_case unknown_row \
    "plain bash -c 'exit 0'" \
    "# a test that was removed
gone some message" \
    env
expect_status unknown_row 1
expect_output unknown_row "ERROR: misses line 2: gone is not a test of list"
expect_output unknown_row "1 passed, 0 failed"

# Fail on a misses row that has no message, even when its test passes
run_case empty_row \
    "bounded bash -c 'echo routing done; exit 0'" \
    "# fake reaches the visit limit
bounded   " \
    env
expect_status empty_row 1
expect_output empty_row "ERROR: misses line 2: bounded has no message"
expect_output empty_row "1 passed, 0 failed"

# Stop when PYTHON is unset, or does not run
run_case no_python "plain bash -c 'exit 0'" "" env -u PYTHON
expect_status no_python 1
expect_output no_python "PYTHON is not set"
reject_output no_python "== plain"
run_case bad_python "plain bash -c 'exit 0'" "" env PYTHON=/nonexistent/python3
expect_status bad_python 1
expect_output bad_python "PYTHON (/nonexistent/python3) does not run"
reject_output bad_python "== plain"

# Print the Python and its klayout, and pass PYTHON on to the tests
run_case python_line "which bash -c 'echo \$PYTHON > which.txt'" "" env
expect_status python_line 0
expect_output python_line "python: $PYTHON ("
expect_output python_line ", klayout "
if [[ $(cat "$work/which.txt" 2> /dev/null) == "$PYTHON" ]]; then
    pass "python_line: the test sees PYTHON=$PYTHON"
else
    fail "python_line: the test does not see PYTHON=$PYTHON"
fi

# Run side by side and report in list order: the slow first test ends last but is reported first
side_list="slow   bash -c 'sleep 2; echo slow done; exit 0'
broken bash -c 'echo broken; exit 3'
bounded bash -c 'echo ocstrip: fake: route: routing stopped at the limit of 7 grid visits; exit 1'"
side_misses="# fake reaches the visit limit
bounded ocstrip: fake: route: routing stopped at the limit of 7 grid visits"
for jobs in 1 3; do
    run_case jobs_$jobs "$side_list" "$side_misses" env TEST_JOBS=$jobs
    expect_status jobs_$jobs 1
    expect_output jobs_$jobs "running 3 tests, at most $jobs at a time"
    expect_output jobs_$jobs "1 passed, 1 failed"
    expect_output jobs_$jobs "listed misses: 1"
    order=$(grep -o '^== [a-z]*' "$output" | tr '\n' ' ')
    if [[ $order == "== slow == broken == bounded " ]]; then
        pass "jobs_$jobs: outcomes are reported in list order"
    else
        fail "jobs_$jobs: outcomes are reported as '$order'"
    fi
done
cp "$work/jobs_1/output" "$work/jobs_1.output"
if diff <(grep -v '^running' "$work/jobs_1.output") <(grep -v '^running' "$work/jobs_3/output") > /dev/null; then
    pass "three jobs report what one job reports"
else
    fail "three jobs report otherwise than one job"
fi

# Hold the job cap: two tests that take the same lock folder for a second never overlap under one
# job, and do under two, which shows that the lock sees an overlap
cap_test() {
    local lock=$work/$1.lock
    echo "bash -c 'mkdir $lock 2> /dev/null || { echo the lock is taken; exit 1; }; sleep 1; rmdir $lock'"
}
run_case cap_1 "first  $(cap_test cap_1)
second $(cap_test cap_1)" "" env TEST_JOBS=1
expect_status cap_1 0
expect_output cap_1 "running 2 tests, at most 1 at a time"
reject_output cap_1 "   | the lock is taken"
expect_output cap_1 "2 passed, 0 failed"
run_case cap_2 "first  $(cap_test cap_2)
second $(cap_test cap_2)" "" env TEST_JOBS=2
expect_status cap_2 1
expect_output cap_2 "   | the lock is taken"
expect_output cap_2 "1 passed, 1 failed"

# Take one job a core by default, whatever OMP_NUM_THREADS says
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
run_case default_jobs "plain bash -c 'exit 0'" "" env -u TEST_JOBS OMP_NUM_THREADS=1
expect_status default_jobs 0
expect_output default_jobs "running 1 tests, at most $cores at a time"

# Refuse a job count that is not a whole number of at least 1
for jobs in 0 x; do
    run_case bad_jobs_$jobs "plain bash -c 'exit 0'" "" env TEST_JOBS=$jobs
    expect_status bad_jobs_$jobs 2
    expect_output bad_jobs_$jobs "TEST_JOBS must be a whole number of at least 1, not '$jobs'"
    reject_output bad_jobs_$jobs "== plain"
done

finish
