# Compressor levels and transistor counts

# Write the plan's even compressor as "ABCDCIN SUM CRY COUT" lines
plan_levels() {
    local vector a b c d cin count parity cry
    for ((vector = 0; vector < 32; vector++)); do
        a=$((vector >> 4 & 1)) b=$((vector >> 3 & 1)) c=$((vector >> 2 & 1)) d=$((vector >> 1 & 1)) cin=$((vector & 1))
        count=$((a + b + c + d))
        parity=$((count & 1))
        if ((parity)); then cry=$cin; else cry=$((count == 4)); fi
        echo "$a$b$c$d$cin $((parity ^ cin))$cry$((count >= 2))"
    done >"$1"
}

# Write the levels of a Verilog model in the same form
# The bench instantiates the module named by the calling test's cell.
model_levels() {
    local verilog=$1 out=$2 run
    run=$(mktemp -d "$work/iverilog.XXXX")
    cat >"$run/bench.v" <<EOF
module bench;
    reg [4:0] vector;
    wire SUM, CRY, COUT;
    integer index;
    $cell dut (.A(vector[4]), .B(vector[3]), .C(vector[2]), .D(vector[1]), .CIN(vector[0]),
        .SUM(SUM), .CRY(CRY), .COUT(COUT));
    initial
        for (index = 0; index < 32; index = index + 1) begin
            vector = index;
            #1 \$display("LEVELS %b %b%b%b", vector, SUM, CRY, COUT);
        end
endmodule
EOF
    if ! iverilog -g2012 -s bench -o "$run/bench.vvp" "$run/bench.v" "$verilog" >"$run/iverilog.log" 2>&1; then
        sed 's/^/    /' "$run/iverilog.log"
        return 1
    fi
    vvp -n "$run/bench.vvp" | awk '$1 == "LEVELS" { print $2, $3 }' >"$out"
    [[ $(grep -c '^[01]\{5\} [01]\{3\}$' "$out") -eq 32 ]]
}

# Count the states where two level files differ, and print the first few
differing() {
    local first=$1 second=$2
    if [[ $(wc -l <"$first") -ne 32 || $(wc -l <"$second") -ne 32 ]]; then
        echo 32
        return
    fi
    paste -d ' ' "$first" "$second" | awk '
        $1 != $3 { print "vector mismatch: " $0 > "/dev/stderr"; count++; next }
        $2 != $4 { if (count < 4) print "    ABCD CIN " $1 ": SUM CRY COUT " $2 " against " $4 > "/dev/stderr"; count++ }
        END { print count + 0 }'
}

# Pass when two level files differ in at least one state
expect_differ() {
    local what=$1 first=$2 second=$3 misses
    misses=$(differing "$first" "$second" 2>/dev/null)
    if [[ $misses -gt 0 ]]; then
        pass "$what differs in $misses states"
    else
        fail "$what agrees in every state"
    fi
}

# Count the transistors of a subcircuit and of the subcircuits it calls
# Only one level of calls is followed, which is as deep as the compressor schematics go.
flat_count() {
    local netlist=$1 top=$2
    awk -v top="$top" '
        tolower($1) == ".subckt" { name = $2; next }
        tolower($1) == ".ends" { name = ""; next }
        name != "" && $1 ~ /^[Mm]/ { own[name]++ }
        name != "" && $1 ~ /^[Xx]/ { used[name] = used[name] " " $NF }
        END {
            for (name in used) { split(used[name], models, " "); for (k in models) own[name] += own[models[k]] }
            print own[top] + 0
        }' "$netlist"
}

# Netlist the schematic and check its transistor count
netlist_and_count() {
    local expected=$1 folder=${2:-} netlist devices
    echo "$test_name: netlisting $cell${folder:+ from $folder}"
    netlist=$work/netlist/$cell.spice
    if ! (cd "$root" && views/netlist.sh "$cell" "$work/netlist" $folder) >"$work/netlist.log" 2>&1; then
        sed 's/^/    /' "$work/netlist.log"
        fail "views/netlist.sh failed on $cell, so its transistors were not counted"
        return 1
    fi
    pass "netlisted $cell"
    devices=$(flat_count "$netlist" "$cell")
    if [[ $devices -eq $expected ]]; then
        pass "$cell flattens to $expected transistors"
    else
        fail "$cell flattens to $devices transistors, not $expected"
    fi
}
