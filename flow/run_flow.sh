#!/bin/sh
# rx_logic through the stock OpenROAD flow
set -eu

root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/rx_logic/base
reports=$work/reports/ihp-sg13g2/rx_logic/base
corners=$work/corners
platform=$FLOW_HOME/platforms/ihp-sg13g2

say() {
    echo "flow: $*"
}

# Print the CPU time of the flow, its own and its children's, on every way out
print_cost() {
    status=$?
    python3 "$root/scripts/bench_cost.py" --bench $$ || say "no cost figures" >&2
    exit $status
}
trap print_cost EXIT

# Start from a clean work folder, so nothing is taken from an earlier run
rm -rf "$work"
mkdir -p "$work" "$corners"

# Run the flow from synthesis to the final report
say "running the stock flow, log in build/flow/flow.log"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" finish) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    say "the stock flow failed" >&2
    exit 1
fi

# Time and measure the routed design, one corner loaded at a time
corner_run() {
    say "$1 corner, $2"
    (cd "$corners" && FLOW_RESULTS="$results" FLOW_OUT="$corners" FLOW_CORNER="$1" FLOW_MODE="$2" \
        FLOW_LIBS="$3" FLOW_RC_SCALE="$4" RCX_RULES="$platform/rcx_patterns.rules" \
        openroad -no_init -exit -threads 2 "$root/flow/report_corner.tcl") > "$corners/$1.log" 2>&1 || {
        tail -n 20 "$corners/$1.log" >&2
        say "the $1 corner run failed" >&2
        exit 1
    }
}

# Sign-off's extraction for this kit is about 11% from nominal at the slow and fast corners
corner_run slow timing "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" 1.11
corner_run fast timing "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" 0.89
corner_run typ power "$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" 1.0

# Read the figures
python3 "$root/flow/flow_figures.py" --drc "$reports/5_route_drc.rpt" \
    --slow "$corners/slack_slow.rpt" --fast "$corners/slack_fast.rpt" --power "$corners/power_typ.rpt"
