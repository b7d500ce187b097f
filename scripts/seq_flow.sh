#!/usr/bin/env bash
# Usage: scripts/seq_flow.sh run|report [pclk_seq|pclk8_seq]   (run from the project root)
set -euo pipefail

design=${2:-pclk_seq}

# DESIGNS
# The 8-step variant shares the 4-step's track and global-route settings.
case "$design" in
    pclk_seq)
        build=build/seq
        inputs=(rtl/pclk_seq.sv flow/pclk_seq/*)
        enables="en1 en2 en3 en4 en5 pre"
        ;;
    pclk8_seq)
        build=build/seq8
        inputs=(rtl/pclk8_seq.sv flow/pclk8_seq/* flow/pclk_seq/fastroute.tcl flow/pclk_seq/make_tracks.tcl)
        enables="en1 en2 en3 en4 en5 en6 en7 en8 en9 pre"
        ;;
    *)
        echo "usage: $0 run|report [pclk_seq|pclk8_seq]" >&2
        exit 2
        ;;
esac

work=$build/flow
results=$work/results/ihp-sg13g2/$design/base
logs=$work/logs/ihp-sg13g2/$design/base
reports=$work/reports/ihp-sg13g2/$design/base
stamp=$work/inputs.sha256

fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

# FLOW
run_flow() {
    local root=$PWD hashes
    hashes=$(sha256sum "${inputs[@]}")
    rm -rf "$work" "$build/$design.v" "$build/$design.cdl"
    mkdir -p "$work"

    # Yosys's abc can hang under a long TMPDIR, so the flow gets /tmp.
    if ! (cd "$work" && TMPDIR=/tmp make -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" \
            DESIGN_CONFIG="$root/flow/$design/config.mk" WORK_HOME=. FLOW_VARIANT=base NUM_CORES=2) \
            > "$work/flow.log" 2>&1; then
        tail -n 40 "$work/flow.log" >&2
        fail "the flow failed, see $work/flow.log"
    fi

    # The flow's 6_final.v leaves out antenna diodes along with fill, so the netlists are
    # written again from the final database with every instance. write_cdl leaves out fill alone.
    masters=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
    printf 'read_db %s\nwrite_verilog %s\nwrite_cdl -masters %s %s\n' "$results/6_final.odb" \
        "$build/$design.v" "$masters" "$build/$design.cdl" > "$work/write_netlist.tcl"
    if ! openroad -no_init -threads 1 -exit "$work/write_netlist.tcl" > "$work/write_netlist.log" 2>&1; then
        cat "$work/write_netlist.log" >&2
        fail "cannot write $build/$design.v and $build/$design.cdl"
    fi

    echo "$hashes" > "$stamp"
}

# REPORT
figure() {
    local name=$1 log=$2 line
    line=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$log" | tail -n 1) || true
    [[ -n $line ]] || fail "$log has no $name"
    echo "${line##* = }"
}

report() {
    local out=${SIGNOFF_DIR:-$work/report} lib line violations listed corner log
    lib=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
    mkdir -p "$out"

    [[ -f $stamp ]] || fail "no flow results in $work, run make seq"
    if ! sha256sum "${inputs[@]}" | diff -q - "$stamp" > /dev/null; then
        fail "the results in $work are stale against rtl/$design.sv or flow/$design, run make seq"
    fi
    for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log" "$reports/5_route_drc.rpt"; do
        [[ -f $file ]] || fail "$file is missing"
    done

    # Detailed-route DRC: the log's last count must match the violations that the report lists.
    line=$(grep -E '^\[INFO DRT-0199\] +Number of violations = [0-9]+\.?$' "$logs/5_2_route.log" | tail -n 1) || true
    [[ -n $line ]] || fail "$logs/5_2_route.log has no violation count"
    violations=${line##*= }
    violations=${violations%.}
    listed=$(grep -c -E '^\s*violation type:' "$reports/5_route_drc.rpt") || true
    [[ $listed == "$violations" ]] || fail "the route log counts $violations violations, 5_route_drc.rpt lists $listed"

    # Timing: each Liberty corner in a session of its own.
    for corner in slow_1p08V_125C fast_1p32V_m40C; do
        log=$out/sta_${corner%%_*}.log
        if ! SEQ_FLOW_DB=$results/6_final.odb SEQ_FLOW_SPEF=$results/6_final.spef \
                SEQ_FLOW_LIB=$lib/sg13g2_stdcell_$corner.lib SEQ_FLOW_SDC=flow/$design/constraint.sdc \
                SEQ_FLOW_ENABLES=$enables openroad -no_init -threads 1 -exit scripts/seq_flow_sta.tcl > "$log" 2>&1; then
            cat "$log" >&2
            fail "timing at $corner failed"
        fi
    done

    local cells area setup_slow hold_slow setup_fast hold_fast skew_slow skew_fast
    cells=$(figure cell_count "$out/sta_slow.log")
    area=$(figure cell_area_um2 "$out/sta_slow.log")
    setup_slow=$(figure setup_slack_ns "$out/sta_slow.log")
    hold_slow=$(figure hold_slack_ns "$out/sta_slow.log")
    skew_slow=$(figure enable_skew_ps "$out/sta_slow.log")
    setup_fast=$(figure setup_slack_ns "$out/sta_fast.log")
    hold_fast=$(figure hold_slack_ns "$out/sta_fast.log")
    skew_fast=$(figure enable_skew_ps "$out/sta_fast.log")

    echo "cell_count = $cells"
    echo "cell_area_um2 = $area"
    echo "violations = $violations"
    echo "setup_slack_slow_ns = $setup_slow"
    echo "hold_slack_slow_ns = $hold_slow"
    echo "setup_slack_fast_ns = $setup_fast"
    echo "hold_slack_fast_ns = $hold_fast"
    awk -v slow="$setup_slow" -v fast="$setup_fast" 'BEGIN { print "setup_slack_ns = " (slow < fast ? slow : fast) }'
    awk -v slow="$hold_slow" -v fast="$hold_fast" 'BEGIN { print "hold_slack_ns = " (slow < fast ? slow : fast) }'
    echo "enable_skew_slow_ps = $skew_slow"
    echo "enable_skew_ps = $skew_fast"
}

case ${1:-} in
    run) run_flow ;;
    report) report ;;
    *)
        echo "usage: $0 run|report [pclk_seq|pclk8_seq]" >&2
        exit 2
        ;;
esac
