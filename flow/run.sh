#!/usr/bin/env bash
set -euo pipefail

source_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$source_dir")
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
export TMPDIR=/tmp
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$source_dir/config.mk" WORK_HOME="$work" NUM_CORES=2)

fail() {
    echo "flow: $*" >&2
    exit 1
}

flow_variable() {
    "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

# place and route
results=$work/results/sky130hd/rx_cal/base
reports=$work/reports/sky130hd/rx_cal/base
logs=$work/logs/sky130hd/rx_cal/base
rm -rf "$work/results" "$work/reports" "$work/logs" "$work/objects"
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the OpenROAD flow failed, see $work/flow.log"
fi
for file in 6_final.odb 6_final.v 6_final.spef; do
    [ -s "$results/$file" ] || fail "$results/$file is missing"
done

# routing violations of the final detailed route
drc_report=$reports/5_route_drc.rpt
route_log=$logs/5_2_route.log
[ -f "$drc_report" ] || fail "$drc_report is missing"
logged=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$route_log" | tail -n 1)
[ -n "$logged" ] || fail "no violation count in $route_log"
reported=$(grep -c '^ *violation type' "$drc_report" || true)
[ "$logged" = "$reported" ] || fail "$route_log counts $logged violations and $drc_report lists $reported"

# routed netlist, one Liberty corner per OpenSTA session
for corner in slow fast; do
    liberty=$(flow_variable "${corner^^}_LIB_FILES")
    [ -f "$liberty" ] || fail "no single Liberty file for the $corner corner: '$liberty'"
    if ! LIBERTY=$liberty NETLIST=$results/6_final.v SPEF=$results/6_final.spef SDC=$source_dir/rx_cal.sdc \
            sta -no_init -no_splash -exit "$source_dir/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
        fail "OpenSTA failed at the $corner corner, see $work/timing_$corner.log"
    fi
    grep -q '^Error' "$work/timing_$corner.log" && fail "OpenSTA reported an error at the $corner corner"
    setup=$(sed -n 's/^worst_setup_ns \(-\{0,1\}[0-9.]*\)$/\1/p' "$work/timing_$corner.log")
    hold=$(sed -n 's/^worst_hold_ns \(-\{0,1\}[0-9.]*\)$/\1/p' "$work/timing_$corner.log")
    [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack in $work/timing_$corner.log"
    printf -v "slack_$corner" '%s' "$(awk -v s="$setup" -v h="$hold" 'BEGIN { print (s < h ? s : h) }')"
done

echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "route_violations = $logged"
