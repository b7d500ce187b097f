#!/usr/bin/env bash
# Usage: scripts/seq_sim.sh bench|reset|gates [pclk_seq|pclk8_seq]   (run from the project root)
set -euo pipefail

mode=${1:-}
design=${2:-pclk_seq}

case "$design" in
    pclk_seq) build=build/seq ;;
    pclk8_seq) build=build/seq8 ;;
    *)
        echo "usage: $0 bench|reset|gates [pclk_seq|pclk8_seq]" >&2
        exit 2
        ;;
esac
out=${SIGNOFF_DIR:-$build/sim}   # signoff gives each run its own folder
mkdir -p "$out"

case "$mode" in
    bench|reset)
        sources=(rtl/$design.sv)
        ;;
    gates)
        cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
        if [[ ! -f $build/$design.v ]]; then
            echo "seq_sim: $build/$design.v is missing, run make seq" >&2
            exit 1
        fi
        sources=("$build/$design.v" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")
        ;;
    *)
        echo "usage: $0 bench|reset|gates [pclk_seq|pclk8_seq]" >&2
        exit 2
        ;;
esac

# COMPILE
image=$out/${design}_$mode.vvp
if ! iverilog -g2012 -gspecify -o "$image" -s ${design}_tb bench/seq/${design}_tb.sv "${sources[@]}" \
        > "$out/compile_$mode.log" 2>&1; then
    cat "$out/compile_$mode.log" >&2
    echo "seq_sim: compile failed" >&2
    exit 1
fi

# RUN
run() {
    local test=$1 log=$out/run_${mode}_$1.log
    if ! vvp -n "$image" "+test=$test" > "$log" 2>&1; then
        cat "$log" >&2
        echo "seq_sim: simulation of $test failed" >&2
        exit 1
    fi
    cat "$log" >&2
}

status=0
report() {
    local name=$1 test=$2 line
    line=$(grep -E "^$name = [0-9]+$" "$out/run_${mode}_$test.log" | tail -n 1 || true)
    if [[ -z $line ]]; then
        echo "seq_sim: $test printed no $name" >&2
        status=1
    else
        echo "$line"
    fi
}

case "$mode" in
    bench) run bench; report failures bench ;;
    reset) run reset; report unknown_outputs reset ;;
    gates) run bench; run reset; report failures bench; report unknown_outputs reset ;;
esac
exit $status
