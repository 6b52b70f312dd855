#!/bin/bash
# 56-transistor case drawn in one row

set -uo pipefail

test_name=test_fa56
source "$(dirname "${BASH_SOURCE[0]}")/checks.sh"
cell=ocs_case_fa56
netlist=$root/tests/cases/cells/$cell/$cell.spice

# Allow at most the shared nodes of case:ocs_case_fa56 in signoff/pending
pending_shared=7

# Draw the two adders that share their inputs
draw_and_check $cell "$netlist" $pending_shared

finish
