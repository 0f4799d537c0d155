#!/bin/bash
# Usage: flow/run.sh [RUN_FOLDER]   (default build/flow; NUM_CORES, default 2)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
cores=${NUM_CORES:-2}
: "${FLOW_HOME:?must name the OpenROAD flow scripts}"

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

orfs() {
    make --no-print-directory -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$run" NUM_CORES="$cores" "$@"
}

# stock flow
orfs finish

# the routed netlist's activity in the closed loop
bash "$root/flow/workload.sh" "$run"

# each corner in its own session, the power at the typical one
mkdir -p "$run/final"
for corner in slow:WC fast:BC typical:TC; do
    name=${corner%%:*}
    libs=$(orfs "print-${corner#*:}_NLDM_LIB_FILES" | sed -n "s/^${corner#*:}_NLDM_LIB_FILES: //p")
    test -n "$libs"
    workload=()
    if [ "$name" = typical ]; then
        workload=(FINAL_WORKLOAD="$run/workload" FINAL_VCD_SCOPE=TOP/sadring_logic)
    fi
    env FINAL_CORNER=$name FINAL_LIBS="$libs" FINAL_SDC="$root/flow/sadring_logic.sdc" \
        FINAL_RESULTS="$run/results/asap7/sadring_logic/base" FINAL_REPORT="$run/final/$name.rpt" "${workload[@]}" \
        openroad -no_init -exit "$root/flow/final.tcl" > "$run/final/$name.log" 2>&1
done

python3 "$root/flow/reports.py" "$run"
