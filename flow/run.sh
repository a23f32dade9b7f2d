#!/usr/bin/env bash
# Trim logic through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${FLOW_WORK:-$root/build/flow}

# count the cores this process may use
# nproc also obeys OMP_NUM_THREADS, which signoff sets to 1 for ngspice.
cores=${NUM_CORES:-$(env -u OMP_NUM_THREADS nproc)}

# start from an empty work folder, so every figure comes from this run
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

echo "flow: trim_sar on ihp-sg13g2, $cores cores, work folder $work"
cd "$work"
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores" > flow.log 2>&1 || {
    tail -40 flow.log >&2
    echo "flow: ORFS failed, log in $work/flow.log" >&2
    exit 1
}
echo "flow: done, reports in $work/reports/ihp-sg13g2/trim_sar/base"
