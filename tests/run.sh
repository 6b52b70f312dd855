#!/usr/bin/env bash
# Project test runner
set -u

if [[ $# -gt 2 ]]; then
    echo "usage: tests/run.sh [LIST [MISSES]]" >&2
    exit 2
fi

# Take the lists relative to the caller's folder, before moving to the top
list_name=${1:-tests/list}
missing_name=${2:-tests/misses}
list=$list_name
missing=$missing_name
root=$(cd "$(dirname "$0")/.." && pwd)
if [[ $# -ge 1 && $list != /* ]]; then
    list=$PWD/$list
fi
if [[ $# -ge 2 && $missing != /* ]]; then
    missing=$PWD/$missing
fi
cd "$root" || exit 1

# Use the Python that the Makefile chose, and never pick one here
if [[ -z ${PYTHON:-} ]]; then
    echo "run.sh: PYTHON is not set; run the tests through make, or set PYTHON to the Python with klayout" >&2
    exit 1
fi
if ! python_version=$($PYTHON -c 'import sys; print(sys.executable, sys.version.split()[0])' 2>&1); then
    echo "run.sh: PYTHON ($PYTHON) does not run: $python_version" >&2
    exit 1
fi
export PYTHON
klayout_version=$($PYTHON -c 'import klayout; print(klayout.__version__)' 2>/dev/null) ||
    klayout_version="not importable"
echo "python: $PYTHON ($python_version), klayout $klayout_version"

errors=0
error() { echo "ERROR: $*"; errors=$((errors + 1)); }

for file in "$list" "$missing"; do
    if [[ ! -r $file || -d $file ]]; then
        echo "run.sh: cannot read $file" >&2
        exit 1
    fi
done

# Read the list: a name, then the command
names=()
commands=()
declare -A listed=()
number=0
while IFS= read -r line || [[ -n $line ]]; do
    number=$((number + 1))
    [[ $line =~ ^[[:space:]]*(#|$) ]] && continue
    read -r name command <<< "$line"
    if [[ ! $name =~ ^[A-Za-z0-9_.-]+$ ]]; then
        error "$list_name line $number: '$name' is not a test name"
    elif [[ -z $command ]]; then
        error "$list_name line $number: $name has no command"
    elif [[ -n ${listed[$name]+x} ]]; then
        error "$list_name line $number: $name is listed twice"
    else
        listed[$name]=1
        names+=("$name")
        commands+=("$command")
    fi
done < "$list"
if [[ ${#names[@]} -eq 0 ]]; then
    error "$list_name holds no test"
fi

# Read the misses: a name, then the fixed string its failure must print, with the reason in comments above
declare -A messages=()
declare -A reasons=()
reason=
number=0
while IFS= read -r line || [[ -n $line ]]; do
    number=$((number + 1))
    if [[ $line =~ ^[[:space:]]*$ ]]; then
        reason=
        continue
    elif [[ $line =~ ^[[:space:]]*#[[:space:]]*(.*)$ ]]; then
        reason="${reason:+$reason }${BASH_REMATCH[1]}"
        continue
    fi
    read -r name message <<< "$line"
    if [[ -z ${listed[$name]+x} ]]; then
        error "$missing_name line $number: $name is not a test of $list_name"
    elif [[ -z $message ]]; then
        error "$missing_name line $number: $name has no message"
    elif [[ -n ${messages[$name]+x} ]]; then
        error "$missing_name line $number: $name is listed twice"
    else
        messages[$name]=$message
        reasons[$name]=${reason:-no reason given}
    fi
    reason=
done < "$missing"

# Run the tests side by side, at most TEST_JOBS at a time (default: one a core), each with its log
# in build/log; the outcomes are read in list order once all have ended
# nproc alone would give 1 under OMP_NUM_THREADS=1, which CI sets for ngspice
jobs=${TEST_JOBS:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
if [[ ! $jobs =~ ^[1-9][0-9]*$ ]]; then
    echo "run.sh: TEST_JOBS must be a whole number of at least 1, not '$jobs'" >&2
    exit 2
fi
mkdir -p build/log
echo "running ${#names[@]} tests, at most $jobs at a time"
running=0
for i in "${!names[@]}"; do
    log=build/log/test.${names[i]}.log
    rm -f "$log.status"
    if [[ $running -ge $jobs ]]; then
        wait -n
        running=$((running - 1))
    fi
    (
        started=$(date +%s)
        bash -c "${commands[i]}" > "$log" 2>&1 < /dev/null
        echo "$? $(( $(date +%s) - started ))" > "$log.status"
    ) &
    running=$((running + 1))
done
wait

passed=0
failed=0
missed=0
for i in "${!names[@]}"; do
    name=${names[i]}
    command=${commands[i]}
    log=build/log/test.$name.log
    status= seconds=
    read -r status seconds 2>/dev/null < "$log.status"
    rm -f "$log.status"
    if [[ ! $status =~ ^[0-9]+$ ]]; then
        status=127
    fi
    echo "== $name: $command (${seconds:-unknown} s)"

    # Sort the outcome: a pass, a listed miss with its own message, or a failure
    # A listed test that passes fails the run, so that its pending row cannot outlive the miss.
    if [[ $status -eq 0 && -n ${messages[$name]+x} ]]; then
        echo "   FAIL (status 0, but listed in $missing_name)"
        echo "   $name is listed in $missing_name but passed; remove its row there and its row in signoff/pending in the same change"
        failed=$((failed + 1))
        continue
    elif [[ $status -eq 0 ]]; then
        echo "   pass"
        passed=$((passed + 1))
        continue
    fi
    if [[ $status -eq 126 || $status -eq 127 ]]; then
        cause="status $status, the command could not start"
    else
        cause="status $status"
    fi
    if [[ -n ${messages[$name]+x} && $status -ne 126 && $status -ne 127 ]] &&
        grep -qF -- "${messages[$name]}" "$log"; then
        echo "   listed miss: ${reasons[$name]}"
        grep -F -m 1 -- "${messages[$name]}" "$log" | sed 's/^/   | /'
        missed=$((missed + 1))
    elif [[ -n ${messages[$name]+x} ]]; then
        echo "   FAIL ($cause, log: $log)"
        echo "   $name is listed in $missing_name but failed without its message: ${messages[$name]}"
        tail -n 20 "$log" | sed 's/^/   | /'
        failed=$((failed + 1))
    else
        echo "   FAIL ($cause, log: $log)"
        tail -n 20 "$log" | sed 's/^/   | /'
        failed=$((failed + 1))
    fi
done

echo "listed misses: $missed"
if [[ $errors -gt 0 ]]; then
    echo "errors in $list_name or $missing_name: $errors (listed above)"
fi
echo "$passed passed, $failed failed"
[[ $failed -eq 0 && $errors -eq 0 ]]
