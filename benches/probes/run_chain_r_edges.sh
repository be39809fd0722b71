#!/usr/bin/env bash
# ======================================================================
# run_chain_r_edges.sh  chain probe of circuit R over edge times
# ======================================================================
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$root/benches/probes/chain_r_edges.sp
out=$root/build/probes/chain_r_edges
edges="2 5 8 10 11 12 15 25"
jobs_max=6

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
# Each run gets a copy of the deck with its edge set and the schematic
# include made absolute, because ngspice starts in the run folder.
run_edge() {
    local dir=$out/edge_$1ns
    rm -rf "$dir"
    mkdir -p "$dir"
    sed -e "s|^\.param edge .*|.param edge   = $1n|" \
        -e "s|^\.include cells/|.include $root/cells/|" \
        "$deck" > "$dir/chain_r_edges.sp"
    (cd "$dir" && ngspice -b chain_r_edges.sp > ngspice.log 2>&1)
    echo $? > "$dir/exit_status"
}

mkdir -p "$out"
for edge in $edges; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs_max" ]; do
        wait -n
    done
    run_edge "$edge" &
done
wait

# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------
figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1
}

failed=0
printf '%-10s %-12s %-12s %s\n' "edge (ns)" "wrong bits" "first slice" "first cycle"
for edge in $edges; do
    dir=$out/edge_${edge}ns
    log=$dir/ngspice.log
    status=$(cat "$dir/exit_status" 2>/dev/null || echo missing)
    errors=$(figure shift_errors "$log")
    slice=$(figure first_wrong_slice "$log")
    cycle=$(figure first_wrong_cycle "$log")

    if [ "$status" != 0 ] || [ -z "$errors" ] || [ -z "$slice" ] || [ -z "$cycle" ]; then
        printf '%-10s %s\n' "$edge" "run failed (exit $status), see $log"
        failed=1
    elif [ "$errors" = 0 ]; then
        printf '%-10s %-12s %-12s %s\n' "$edge" 0 - -
    else
        printf '%-10s %-12s %-12s %s\n' "$edge" "$errors" "$slice" "$cycle"
    fi
done

exit "$failed"
