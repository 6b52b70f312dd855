#!/bin/bash
# Hierarchical even 4-2 compressor drawn in one row

set -uo pipefail

test_name=test_cmp42e
source "$(dirname "${BASH_SOURCE[0]}")/checks.sh"
cell=ocs_case_cmp42e

# Allow at most the shared nodes of case:ocs_case_cmp42e in signoff/pending
pending_shared=28

# Netlist the schematic of three XOR/XNOR modules, a multiplexer and the carry stage
if ! "$root/views/netlist.sh" $cell "$work/netlist" tests/cases/cells/$cell; then
    fail "$cell could not be netlisted"
    finish
    exit 1
fi
pass "$cell netlisted"

# Draw it
draw_and_check $cell "$work/netlist/$cell.spice" $pending_shared

finish
