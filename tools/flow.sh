#!/bin/bash
# trim_sar through the stock OpenROAD flow in a folder of its own, then an OpenSTA run at each
# corner on the final database, and the flow's three figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:?give a folder or set SIGNOFF_DIR}}")
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
mkdir -p "$work"

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

results=$work/results/ihp-sg13g2/trim_sar/base
reports=$work/reports/ihp-sg13g2/trim_sar/base
logs=$work/logs/ihp-sg13g2/trim_sar/base

for corner in slow fast; do
    if ! FLOW_CORNER=$corner FLOW_RESULTS=$results FLOW_SDC=$root/flow/trim_sar.sdc \
            openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log" >&2
        echo "flow: OpenSTA failed at $corner, see $work/sta_$corner.log" >&2
        exit 1
    fi
done

python3 "$root/tools/measure.py" flow "$reports/5_route_drc.rpt" "$logs/5_2_route.log" \
    "$reports/drt_antennas.log" \
    "$work/sta_slow.log" "$work/sta_fast.log"
