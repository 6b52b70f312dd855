#!/usr/bin/env bash
# Project test runner
set -u
cd "$(dirname "$0")/.."

# each entry: name, then the command
tests=(
    "rules"        "python3 tests/tech/test_rules.py"
    "template"     "python3 tests/tech/test_template.py"
    "netlist"      "bash tests/views/test_netlist.sh"
    "verilog"      "tclsh tests/views/test_verilog.tcl"
    "units"        "tclsh tests/ocstrip/test_units.tcl"
    "numbers"      "tclsh tests/ocstrip/test_numbers.tcl"
    "plan_breaks"  "tclsh tests/ocstrip/test_plan_breaks.tcl"
    "widths"       "tclsh tests/ocstrip/test_widths.tcl"
    "tg2ser"       "tclsh tests/ocstrip/test_tg2ser.tcl"
    "bad_input"    "bash tests/ocstrip/test_bad_input.sh"
    "run_script"   "bash tests/ocstrip/test_run_script.sh"
    "worst"        "bash tests/ocstrip/test_worst.sh"
    "input_gates"  "tclsh tests/cells/test_input_gates.tcl"
    "mux_driver"   "bash tests/cells/test_mux_driver.sh"
    "routing"      "tclsh tests/ocstrip/test_routing.tcl"
    "fa56"         "bash tests/ocstrip/test_fa56.sh"
    "ladder"       "python3 tests/ladder/test_ladder.py"
)

# listed misses fail without failing the run; tests/misses holds "name  reason" rows
declare -A misses=()
if [[ -f tests/misses ]]; then
    while read -r name reason; do
        [[ -z $name || $name == \#* ]] && continue
        misses[$name]=$reason
    done < tests/misses
fi

mkdir -p build/log
passed=0
failed=0
missed=0
for ((i = 0; i < ${#tests[@]}; i += 2)); do
    name=${tests[i]}
    command=${tests[i + 1]}
    log=build/log/test.$name.log
    echo "== $name: $command"
    if $command > "$log" 2>&1; then
        echo "   pass"
        passed=$((passed + 1))
        if [[ -n ${misses[$name]+x} ]]; then
            echo "   note: $name is listed in tests/misses but passed; remove its row"
        fi
    elif [[ -n ${misses[$name]+x} ]]; then
        echo "   listed miss: ${misses[$name]}"
        tail -n 5 "$log" | sed 's/^/   | /'
        missed=$((missed + 1))
    else
        echo "   FAIL (log: $log)"
        tail -n 20 "$log" | sed 's/^/   | /'
        failed=$((failed + 1))
    fi
done

echo "listed misses: $missed"
echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
