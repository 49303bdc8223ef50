#!/usr/bin/env bash
# usage: benches/review/mismatch.sh CORNER SEEDS FOLDER
# tia_loop with the kit's mismatch drawn from seeds 1 to SEEDS, the tia extracted
set -euo pipefail
corner=$1
seeds=$2
folder=$3
mkdir -p "$folder"

run_seed() {
    local seed=$1 deck="$folder/${corner}_$1.sp"
    {
        head -n 1 benches/tia_loop.sp
        python3 -m baklava_rx.kit "$corner" "$seed"
        cat $(ls circuits/*.spice | grep -v -e rx_channel -e /tia.spice) build/extracted/tia.spice
        tail -n +2 benches/tia_loop.sp | grep -v '^\.include'
    } > "$deck"
    ngspice -b "$deck" > "${deck%.sp}.log" 2>&1 || { echo "seed $seed: ngspice failed" >&2; return 1; }
    local margin
    margin=$(sed -n 's/^phase_margin_deg = //p' "${deck%.sp}.log")
    [ -n "$margin" ] || { echo "seed $seed: no phase margin" >&2; return 1; }
    echo "$seed $margin"
}
export -f run_seed
export corner folder

# four seeds at a time, one ngspice thread each
seq 1 "$seeds" | xargs -P 4 -I{} bash -c 'run_seed {}' > "$folder/$corner.txt"
sort -k2 -g "$folder/$corner.txt" | awk -v corner="$corner" -v seeds="$seeds" '
    NR == 1 { least = $2; worst = $1 }
    $2 < 50 { below++ }
    END {
        if (NR != seeds) { print corner ": " NR " of " seeds " seeds gave a figure"; exit 1 }
        printf "mismatch_%s: seeds = %d least_phase_margin_deg = %s (seed %s) below_50_deg = %d\n",
            corner, seeds, least, worst, below
    }'
