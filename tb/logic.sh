#!/bin/sh
# A figure is printed only by a bench that compiled, ran to its $finish and
# printed it once. Any other outcome exits non-zero, so that no number stands
# for a bench that did not run.

cd "$(dirname "$0")/.." || exit 1
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1
status=0

run_bench() {
    bench=$1
    figure=$2
    log="$out/$bench.log"

    if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" "tb/$bench.sv" rtl/rx_cal.sv \
        > "$out/$bench.compile.log" 2>&1; then
        cat "$out/$bench.compile.log" >&2
        echo "$bench: compilation failed" >&2
        status=1
        return
    fi
    cat "$out/$bench.compile.log"

    vvp -n "$out/$bench.vvp" > "$log" 2>&1
    code=$?
    # the first mismatches and every summary line
    awk -v figure="^$figure = " '
        $0 ~ figure { next }
        /^(mismatch|unknown outputs) / { if (++shown > 20) { hidden++; next } }
        { print }
        END { if (hidden) print hidden " further lines in the log" }
    ' "$log"

    # a figure only from a bench that reached its end
    lines=$(grep -c "^$figure = " "$log")
    if [ "$code" -ne 0 ] || [ "$lines" -ne 1 ] || ! grep -qE "^$figure = [0-9]+$" "$log" \
        || ! grep -q '\$finish called' "$log"; then
        echo "$bench: did not finish (exit $code, $lines figure lines)" >&2
        status=1
        return
    fi
    grep "^$figure = " "$log"
}

run_bench rx_cal_tb failures
run_bench rx_cal_reset_tb reset_unknowns
exit $status
