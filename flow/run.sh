#!/bin/sh
set -eu
# The whole run takes every core: signoff starts it last among the long benches, when the others are
# done, and routes and timing come out as on one thread. --global stops after global routing and gives
# only the power, with wires estimated from the global routes: the supply bench's run, on one thread
# and a ninth of the CPU.
stage=route
threads=$(getconf _NPROCESSORS_ONLN)
if [ $# -eq 2 ] && [ "$1" = "--global" ]; then
    stage=grt
    threads=1
    shift
fi
if [ $# -ne 1 ] || [ "${1#-}" != "$1" ]; then
    echo "usage: flow/run.sh [--global] WORKDIR" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/bp_top/base

# FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$threads $stage \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# TIMING AND POWER
mkdir -p "$work/timing"
odb=$results/5_route.odb
[ $stage = grt ] && odb=$results/5_1_grt.odb
sta() {
    BP_CORNER=$1 BP_LIB=$platform/lib/$2 BP_RC_SCALE=$3 BP_ODB=$odb BP_STAGE=$stage \
    BP_SDC=$root/flow/bp_top.sdc BP_RCX_RULES=$platform/rcx_patterns.rules BP_SET_RC=$platform/setRC.tcl \
    BP_OUT=$work/timing \
        openroad -threads 1 -no_init -exit "$root/flow/$4" > "$work/timing/$4.$1.log" 2>&1 || {
        tail -n 30 "$work/timing/$4.$1.log" >&2
        echo "flow/run.sh: $4 failed at $1, see $work/timing/$4.$1.log" >&2
        exit 1
    }
}
if [ $stage = route ]; then
    sta slow sg13g2_stdcell_slow_1p08V_125C.lib 1.11 sta.tcl
    sta fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.89 sta.tcl
fi
sta typ sg13g2_stdcell_typ_1p20V_25C.lib 1.0 power.tcl
