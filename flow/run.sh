#!/usr/bin/env bash
# kobus_slice through the stock OpenROAD flow on ihp-sg13g2, then timed afresh at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
# 3 threads on the 3 cores it holds, or all the cores of a smaller pool (see the hold below)
cores=${FLOW_CORES:-$(PYTHONPATH=$root python3 -c 'from kobus import cores; print(min(3, cores.size()))')}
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
# at the pool's top rank (kobus.cores FLOW_RANK), since it is the longest job and starts late otherwise, and
# holds its cores once, for every step: a step that asks again waits for the lanes' long runs to end, and
# in the whole check of commit 78d3097 the routing waited 19.5 minutes so, holding what it had collected.
# It holds 3 cores for 3 threads: with 4 threads synthesis, floorplan and the final report kept 1.0 to 1.3
# busy, placement, clock tree and global routing 1.2 to 2.3 and detailed routing 3.6, so one hold of 4 left
# about 70 core-minutes idle, and 4 threads on 3 held cores ran one job more than the pool's cores while it
# routed (design notes, The check on a slower machine).

# Each step's time-out counts from when the flow holds its cores, at least three times its wall time on the
# slower machine of the whole check of commit 431a701, so a hung step fails and a wait for cores does not.
step() {
    local target=$1 limit=$2
    timeout "$limit" make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        KOBUS_ROOT="$root" WORK_HOME="$work" NUM_CORES="$cores" "$target" >> flow.log 2>&1 \
        || failed "the flow's step $target (or its $limit time-out)" flow.log
}

# the steps, run by this script again once it holds its cores
if [ "${1:-}" = "--held" ]; then
    cd "$work"
    : > flow.log
    step synth 30m
    step floorplan 30m
    step place 30m
    step cts 30m
    step grt 40m
    step route 90m
    step "$work/logs/ihp-sg13g2/kobus_slice/base/6_report.log" 30m
    timeout 15m openroad -no_init -exit -threads "$cores" "$root/flow/timing.tcl" > timing.log 2>&1 \
        || failed "the final timing (or its 15-minute time-out)" timing.log
    exit 0
fi

flow() {
    KOBUS_RANK=3 PYTHONPATH=$root python3 -m kobus.cores hold "$cores" bash "$root/flow/run.sh" --held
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
    --wall-seconds "$wall" --threads "$cores" --cores "$cores"
