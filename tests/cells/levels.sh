# Compressor levels from the plan, a Verilog model and ngspice
# Source after checks.sh; the caller sets cell, corner, vdd, temperature and step_ns.

# Write the plan's even compressor for every vector, as "ABCDCIN SUM CRY COUT" lines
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

# Write the Verilog model's levels for every vector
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

# Simulate a netlist at one corner and write the levels after every step
# The caller sets cell, corner (tt or ss), vdd, temperature and step_ns.
# Each input is a pulse of its own period, so the inputs count through the 32 vectors in order.
simulated_levels() {
    local netlist=$1 out=$2 run pin weight index sample
    run=$(mktemp -d "$work/ngspice.XXXX")
    mkdir -p "$run/home"
    {
        cat "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        echo "set num_threads=1"
    } >"$run/.spiceinit"

    # Call the devices as subcircuits
    # The LVS netlist writes MOSFET lines, and the kit models sg13_lv_nmos and sg13_lv_pmos as subcircuits.
    sed 's/^M/XM/' "$netlist" >"$run/$cell.spice" 2>"$run/sed.log"
    {
        echo "$cell at corner $corner, all 32 input states"
        echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$corner"
        echo ".include $cell.spice"
        echo ".temp $temperature"
        echo "vsupply vdd 0 $vdd"
        weight=16
        for pin in a b c d cin; do
            echo "v$pin $pin 0 pulse(0 $vdd $((weight * step_ns))n 50p 50p $((weight * step_ns * 1000 - 50))p $((2 * weight * step_ns))n)"
            weight=$((weight / 2))
        done
        echo "xdut a b c d cin sum cry cout vdd 0 $cell"
        for pin in sum cry cout; do
            echo "cload_$pin $pin 0 5f"
        done
        echo ".tran 0.1n $((32 * step_ns))n"
        for ((index = 0; index < 32; index++)); do
            sample=$((index * step_ns * 1000 + step_ns * 900))
            for pin in sum cry cout; do
                printf '.meas tran %s_%02d find v(%s) at=%dp\n' "$pin" "$index" "$pin" "$sample"
            done
        done
        echo ".end"
    } >"$run/deck.sp"
    if ! (cd "$run" && HOME=$run/home PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp) >"$run/ngspice.log" 2>&1; then
        tail -n 20 "$run/ngspice.log" | sed 's/^/    /'
        return 1
    fi

    # Read each output as 0 or 1 within 10% of a rail, and as x otherwise
    awk -v vdd="$vdd" '
        $1 ~ /^(sum|cry|cout)_[0-9][0-9]$/ && $2 == "=" {
            split($1, part, "_")
            level = $3 <= 0.1 * vdd ? "0" : $3 >= 0.9 * vdd ? "1" : "x"
            levels[part[2] + 0, part[1]] = level
            found++
        }
        END {
            if (found != 96) {
                print "only " found + 0 " of 96 measurements" > "/dev/stderr"
                exit 1
            }
            for (step = 0; step < 32; step++) {
                vector = ""
                for (bit = 4; bit >= 0; bit--) vector = vector int(step / 2 ^ bit) % 2
                print vector, levels[step, "sum"] levels[step, "cry"] levels[step, "cout"]
            }
        }' "$run/ngspice.log" >"$out"
}

# Count the vectors where two level files differ, and print the first few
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

# Count the transistors that a subcircuit flattens to, one level of calls deep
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

# Netlist a schematic into $work/netlist and check the transistors its top flattens to
# Usage: netlist_and_count COUNT [FOLDER]; sets netlist, and stops the test when netlisting fails.
netlist_and_count() {
    local expected=$1 folder=${2:-} devices
    echo "$test_name: netlisting $cell${folder:+ from $folder}"
    netlist=$work/netlist/$cell.spice
    if ! (cd "$root" && views/netlist.sh "$cell" "$work/netlist" $folder) >"$work/netlist.log" 2>&1; then
        sed 's/^/    /' "$work/netlist.log"
        fail "views/netlist.sh failed on $cell"
        finish
        exit 1
    fi
    pass "netlisted $cell"
    devices=$(flat_count "$netlist" "$cell")
    if [[ $devices -eq $expected ]]; then
        pass "$cell flattens to $expected transistors"
    else
        fail "$cell flattens to $devices transistors, not $expected"
    fi
}
