#!/bin/bash
# trim_sar through the stock OpenROAD flow in a folder of its own, then an OpenSTA run at each
# corner and a power report at the typical one on the final database, and the flow's figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:?give a folder or set SIGNOFF_DIR}}")
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
mkdir -p "$work"

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

# One core by default, because signoff counts this bench as one run of the cores it hands out.
cores=${FLOW_CORES:-1}

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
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

# trim_sar's own supply current, which ngspice never sees because d_cosim draws none
liberty=${PDK_ROOT:?PDK_ROOT must name the folder of the kits}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
test -f "$liberty" || { echo "flow: no typical Liberty at $liberty" >&2; exit 1; }
if ! FLOW_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_SDC=$root/flow/trim_sar.sdc \
        openroad -no_init -exit "$root/flow/power.tcl" > "$work/power_typ.log" 2>&1; then
    tail -n 20 "$work/power_typ.log" >&2
    echo "flow: OpenSTA's power report failed, see $work/power_typ.log" >&2
    exit 1
fi

python3 "$root/tools/measure.py" flow "$reports/5_route_drc.rpt" "$logs/5_2_route.log" \
    "$reports/drt_antennas.log" \
    "$work/sta_slow.log" "$work/sta_fast.log" "$work/power_typ.log"
