# ==============================================================================
# compose.sh  deck composition for the command benches
# ==============================================================================
# Sourced by a command bench running under signoff, with root, dir, header,
# netlist and leaf_cells set.

fail() {
    echo "$(basename "$0"): $*" >&2
    exit 1
}

# ---- deck composition -----------------------------------------------------------
# A deck's includes are written out in place, except the leaf cells, which the
# netlist holds (the drawn ones extracted), and files named by an absolute
# path, which stay includes. The header comes first and its parameters again
# last, so they win over a deck's own defaults.
inline() {
    local file=$1 folder line target
    folder=$(dirname "$file")
    while IFS= read -r line || [ -n "$line" ]; do
        if [[ $line =~ ^\.include[[:space:]]+([^[:space:]]+) ]]; then
            target=${BASH_REMATCH[1]}
            if [[ $target == /* ]]; then
                [ -f "$target" ] || fail "$file includes a missing $target"
                printf '%s\n' "$line"
                continue
            fi
            target=$folder/$target
            [ -f "$target" ] || fail "$file includes a missing $target"
            if [[ $leaf_cells == *" $(basename "$target" .spice) "* ]]; then
                continue
            fi
            inline "$target"
        else
            printf '%s\n' "$line"
        fi
    done < "$file"
}

compose() {
    local deck=$1 deck_header=$2 out=$3
    shift 3
    {
        head -n 1 "$deck"
        echo ".include $deck_header"
        echo ".include $netlist"
        inline "$deck" | sed -e '1d' -e '/^\.end[[:space:]]*$/d' -e "s|\$ROOT|$root|g"
        for line in "$@"; do
            echo "$line"
        done
        grep '^\.param' "$deck_header"
        echo ".end"
    } > "$out"
}

# Runs one composed deck in the run folder; any ngspice error, failed measure
# or lost time step fails the bench
simulate() {
    local name=$1
    # Notes on stderr would split the rows echoed on stdout, so the two
    # streams go to their own files
    (cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2> "$name.err") \
        || fail "ngspice failed on $name (see $dir/$name.log and $name.err)"
    if grep -E -i -q "^error|fatal|failed|timestep too small|no convergence|singular matrix" "$dir/$name.log" "$dir/$name.err"; then
        grep -E -i "^error|fatal|failed|timestep too small|no convergence|singular matrix" "$dir/$name.log" "$dir/$name.err" | head -5 >&2
        fail "$name reported an error (see $dir/$name.log and $name.err)"
    fi
}

# A figure printed by a deck as "name = number"; a missing or unnumeric one fails
figure() {
    local log=$1 name=$2 value
    value=$(grep -E "^[[:space:]]*$name[[:space:]]*=" "$dir/$log" | tail -n 1 | sed -E 's/^[^=]*=[[:space:]]*//; s/[[:space:]].*$//')
    [[ $value =~ ^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$ ]] || fail "$log gives no number for $name"
    echo "$value"
}

calc() {
    awk "BEGIN { printf \"%.9g\", $1 }"
}
