#!/bin/bash
# 56-transistor case drawn in one row

set -uo pipefail

test_name=test_fa56
source "$(dirname "${BASH_SOURCE[0]}")/checks.sh"
cell=ocs_case_fa56
netlist=$root/tests/cases/cells/$cell/$cell.spice

# Draw the two adders that share their inputs
draw_and_check $cell "$netlist"

finish
