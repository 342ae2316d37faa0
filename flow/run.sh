#!/usr/bin/env bash
# run from the project's root; the run folder is $SIGNOFF_DIR under signoff, else $1, else build/flow
set -euo pipefail
ROOT=$(pwd)
OUT=${SIGNOFF_DIR:-${1:-build/flow}}
mkdir -p "$OUT"
OUT=$(cd "$OUT" && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
LIBDIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
WORK=$OUT/orfs
rm -rf "$WORK"
mkdir -p "$WORK"

# the flow's wall and CPU time go to standard error
TIMEFORMAT="flow: ORFS took %0R s wall, %0U s user and %0S s system CPU"
if ! time make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/stab_seq/config.mk" FLOW_ROOT="$ROOT" \
        WORK_HOME="$WORK" PDK_ROOT="$PDK_ROOT" NUM_CORES="${NUM_CORES:-2}" finish > "$OUT/orfs.log" 2>&1; then
    tail -40 "$OUT/orfs.log" >&2
    echo "flow: ORFS failed, see $OUT/orfs.log" >&2
    exit 1
fi

RESULTS=$WORK/results/sky130hd/stab_seq/base
REPORTS=$WORK/reports/sky130hd/stab_seq/base
for corner in slow fast; do
    case $corner in
        slow) lib=$LIBDIR/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$LIBDIR/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    STA_LIB=$lib STA_RESULTS=$RESULTS STA_SDC=$ROOT/flow/stab_seq/constraint.sdc STA_CORNER=$corner \
        sta -no_init -no_splash -exit "$ROOT/flow/sta.tcl" > "$OUT/sta_$corner.log" 2>&1 || {
        tail -20 "$OUT/sta_$corner.log" >&2
        echo "flow: STA at $corner failed" >&2
        exit 1
    }
done

LOGS=$WORK/logs/sky130hd/stab_seq/base
python3 -m stab.flow --route-log "$LOGS/5_2_route.log" --drc "$REPORTS/5_route_drc.rpt" \
    --sta "$OUT/sta_slow.log" --sta "$OUT/sta_fast.log"
