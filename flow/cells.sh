#!/bin/bash
# Usage: flow/cells.sh [RUN_FOLDER]   (default build/cells)
# The logic's cell count by module: the stock flow's synthesis alone, with the
# hierarchy kept, so each module's cells are counted where it stands. The flow
# itself synthesises flat, which shares logic across modules, so its total is lower.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-$root/build/cells}
mkdir -p "$run"
run=$(cd "$run" && pwd)
: "${FLOW_HOME:?must name the OpenROAD flow scripts}"
export TMPDIR=/tmp

# the flow's own settings, with the hierarchy kept
{
    cat "$root/flow/config.mk"
    echo "export SYNTH_HIERARCHICAL = 1"
    echo "export SYNTH_MINIMUM_KEEP_SIZE = 0"
} > "$run/config.mk"
sed -i "s#^FLOW_DIR := .*#FLOW_DIR := $root/flow#" "$run/config.mk"

make --no-print-directory -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$run/config.mk" \
    WORK_HOME="$run" NUM_CORES=1 synth > "$run/synth.log" 2>&1

stat="$run/reports/asap7/sadring_logic/base/synth_stat.txt"
test -s "$stat"
echo "cells by module (synthesis with the hierarchy kept):"
awk '/^=== / { name = $2; sub(/\$sadring_logic\.?/, " ", name); next }
     /^ +[0-9]+ +[0-9.E+]+ cells$/ && name != "" { printf "%-60s %7d\n", name, $1; name = "" }' "$stat" \
    | sed "s/^design  */total   /"
