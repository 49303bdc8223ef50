#!/usr/bin/env bash
# usage: benches/review/reference.sh FOLDER CORNER...
# channel and offset (or the benches named in BENCHES) with the tia extracted,
# each run twice: as the bench stands and with a 5 ps maximum step throughout;
# every decision of the two is compared
set -euo pipefail
folder=$1
shift
mkdir -p "$folder"
root=$PWD

build_deck() {
    local bench=$1 corner=$2 step=$3 deck="$folder/$1_$2_$3/run.sp"
    mkdir -p "$(dirname "$deck")"
    printf 'set %s\n' ngbehavior=hsa ng_nomodcheck norefvalue numdgt=10 num_threads=1 > "$(dirname "$deck")/.spiceinit"
    {
        head -n 1 "benches/$bench.sp"
        python3 -m baklava_rx.kit "$corner"
        cat $(ls circuits/*.spice | grep -v -e rx_channel -e /tia.spice) build/extracted/tia.spice circuits/rx_channel.spice
        awk -f benches/review/deck.awk "benches/$bench.sp" |
            sed "s#\"build/#\"$root/build/#g" |
            awk -v step="$step" '
                # Breakpoints closer than minbreak are merged. Its default scales with the
                # maximum step, and at 5 ps an event of the logic bridges at a logic-clock
                # edge left a step of 6e-24 s that ngspice rejected as too small. 10 fs
                # let one trial past that edge, but the channel on its final circuit still
                # stopped there at 5 ps. A maximum step of 4.9993 ps, which keeps the time
                # points off the 1 ps grid of the logic events, runs through.
                /^\.control/ && step == "reference" {
                    print ".option minbreak=1e-14"
                }
                /^tran / {
                    print "save v(clk) v(xdut.dec)"
                    if (step == "reference")
                        $0 = $0 " 0 4.9993p"
                    print
                    print "set wr_singlescale"
                    print "set wr_vecnames"
                    print "wrdata decisions.dat v(clk) v(xdut.dec) v(trim_readout)"
                    found = 1
                    next
                }
                { print }
                END { if (!found) { print "no tran line" > "/dev/stderr"; exit 1 } }'
    } > "$deck"
}

run_deck() {
    local run="$folder/$1"
    local started=$(date +%s)
    (cd "$run" && ngspice -b run.sp > run.log 2> run.err) || { echo "$1: ngspice failed" >&2; return 1; }
    echo "run_time_s = $(( $(date +%s) - started ))" >> "$run/run.log"
    echo "$1: $(( $(date +%s) - started )) s"
}
export -f run_deck
export folder

benches=${BENCHES:-channel offset}
runs=()
for corner in "$@"; do
    for bench in $benches; do
        for step in bounded reference; do
            build_deck "$bench" "$corner" "$step"
            runs+=("${bench}_${corner}_${step}")
        done
    done
done

# the long reference runs first, four at a time, one ngspice thread each
{ printf '%s\n' "${runs[@]}" | grep '_reference$'; printf '%s\n' "${runs[@]}" | grep '_bounded$'; } | xargs -P 4 -I{} bash -c 'run_deck {}'
python3 -m baklava_rx.decisions --benches "$benches" "$folder" "$@"
