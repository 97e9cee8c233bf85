#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/rigtank_control/base
reports=$work/reports/sky130hd/rigtank_control/base
sta=$FLOW_HOME/../tools/install/OpenROAD/bin/sta
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

test -x "$sta" || { echo "run.sh: no sta at $sta" >&2; exit 1; }
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

# the stock flow, with its work under build/flow
rm -rf "$work"
mkdir -p "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/control/config.mk" \
        WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# one corner loaded at a time
for corner in slow fast; do
    case $corner in
        slow) liberty=$library/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$library/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    if ! CONTROL_LIBERTY=$liberty CONTROL_NETLIST=$results/6_final.v CONTROL_SPEF=$results/6_final.spef \
            CONTROL_SDC=$root/flow/control/constraint.sdc \
            "$sta" -no_init -no_splash -exit flow/control/timing.tcl > "$work/timing_$corner.log" 2>&1; then
        tail -n 30 "$work/timing_$corner.log" >&2
        echo "run.sh: timing at $corner failed" >&2
        exit 1
    fi
done

python3 tools/flow_figures.py --route "$reports/5_route_drc.rpt" \
    --timing slow "$work/timing_slow.log" --timing fast "$work/timing_fast.log"
