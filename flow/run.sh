#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Start-up FSM from RTL to a timed layout
# ------------------------------------------------------------------------------
set -euo pipefail

cd "$(dirname "$0")/.."
flow=$PWD/flow
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/baoread_cal/base
logs=$work/logs/sky130hd/baoread_cal/base
export NUM_CORES=${NUM_CORES:-2}

# stock flow
# Make would reuse the stages of an earlier run, so every run starts empty.
rm -rf "$work"/{logs,objects,reports,results}/sky130hd/baoread_cal
mkdir -p "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" \
        WORK_HOME="$work" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi
for file in 6_final.odb 6_final.gds 6_final.spef; do
    [[ -s $results/$file ]] || { echo "missing $results/$file" >&2; exit 1; }
done

# route violations
violations=$(python3 -c 'import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json")
echo "route_violations = $violations"

# corners
# Each corner is timed in its own session, with only its own Liberty loaded.
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    log=$work/timing_$name.log
    BAOREAD_RESULTS=$results BAOREAD_SDC=$flow/constraint.sdc \
        BAOREAD_LIBERTY=$lib/sky130_fd_sc_hd__${corner#*:}.lib \
        openroad -no_init -threads 1 -exit "$flow/timing.tcl" > "$log" 2>&1 \
        || { echo "timing failed at the $name corner, see $log" >&2; exit 1; }
    for check in setup hold; do
        # An unconstrained design reports an infinite slack, which fails here.
        slack=$(awk -v key="${check}_slack_ns" '$1 == key && $2 == "=" { print $3 }' "$log")
        [[ $slack =~ ^-?[0-9]{1,3}\.[0-9]+$ ]] || { echo "no $check slack in $log" >&2; exit 1; }
        echo "${check}_slack_${name}_ns = $slack"
    done
done
