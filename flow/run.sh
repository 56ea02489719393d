#!/usr/bin/env bash
# kobus_slice through the stock OpenROAD flow on ihp-sg13g2, then timed afresh at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
# 4 cores of the pool, or all of a smaller one: the flow sets the check's wall time (design notes, Routing time)
cores=${FLOW_CORES:-$(PYTHONPATH=$root python3 -c 'from kobus import cores; print(min(4, cores.size()))')}
work=${SIGNOFF_DIR:-$root/build}/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2

export TMPDIR=/tmp
export SLOW_LIB_FILES=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export KOBUS_SDC=$root/flow/kobus_slice.sdc
export FLOW_RESULTS=$work/results/ihp-sg13g2/kobus_slice/base

failed() {
    echo "$1 failed, the end of $work/$2:"
    tail -n 40 "$work/$2"
    return 1
}

# The flow's threads come from the machine's pool of cores, shared with every other job of the check. It asks
# at the pool's top rank (kobus.cores FLOW_RANK), since it is the longest job and starts late otherwise.
hold() {
    KOBUS_RANK=3 PYTHONPATH=$root python3 -m kobus.cores hold "$cores" "$@"
}

# Each step's time-out counts from when it holds its cores, about three times its wall time on 4 cores here,
# so a hung step fails and a slow machine's wait for cores does not.
flow() {
    hold timeout 90m make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" KOBUS_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES="$cores" "$work/logs/ihp-sg13g2/kobus_slice/base/6_report.log" > flow.log 2>&1 \
        || failed "the flow (or its 90-minute time-out)" flow.log
    hold timeout 15m openroad -no_init -exit -threads "$cores" "$root/flow/timing.tcl" > timing.log 2>&1 \
        || failed "the final timing (or its 15-minute time-out)" timing.log
}

rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
TIMEFORMAT='%U %S'
{ time flow; } 2> cpu.txt
read -r user system < cpu.txt
wall=$(($(date +%s) - start))

PYTHONPATH=$root python3 -m kobus.flowreport "$work" --user-seconds "$user" --system-seconds "$system" \
    --wall-seconds "$wall" --cores "$cores"
