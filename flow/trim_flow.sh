#!/usr/bin/env bash
set -euo pipefail

fail() {
    echo "trim_flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
config=$root/flow/config.mk

# TOOLS
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "no $tool on PATH"
done
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "no ORFS Makefile under FLOW_HOME (${FLOW_HOME:-unset})"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || fail "no sky130A under PDK_ROOT (${PDK_ROOT:-unset})"

# A calling make's flags and variables would reach the flow's own make.
unset MAKEFLAGS MFLAGS MAKELEVEL

rm -rf "$work"
mkdir -p "$work/runtime"
chmod 700 "$work/runtime"
cd "$work"

# The flow's image step starts Qt, which wants a runtime folder, and Yosys
# writes a history file. Both are kept in the run's own folder.
export XDG_RUNTIME_DIR=$work/runtime
export XDG_STATE_HOME=$work/state
orfs=(make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2)

# LIBERTY
# The corners' files are taken from the flow's own settings, so the timing
# below reads what the flow repaired against.
declare -A liberty
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty[$corner]=$("${orfs[@]}" "print-$variable" 2> /dev/null | sed -n "s/^$variable: //p") \
        || fail "the flow's make could not print $variable"
    [[ -n ${liberty[$corner]} && ${liberty[$corner]} != *" "* ]] \
        || fail "the flow gives no single $variable (${liberty[$corner]:-empty})"
    [[ -r ${liberty[$corner]} ]] || fail "no Liberty file ${liberty[$corner]}"
done

# FLOW
# Synthesis to the final report (target finish). The flow's own LVS fails as
# installed and is not run.
"${orfs[@]}" finish > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    fail "the ORFS flow failed (log $work/flow.log)"
}

logs=$work/logs/sky130hd/eggbit_trim/base
reports=$work/reports/sky130hd/eggbit_trim/base
results=$work/results/sky130hd/eggbit_trim/base
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$logs/6_report.log"; do
    [[ -s $file ]] || fail "the flow left no $file"
done

# TIMING
# One session for each corner, with only its Liberty loaded, on the routed
# design and its extracted parasitics.
for corner in slow fast; do
    TRIM_CORNER=$corner TRIM_LIB=${liberty[$corner]} TRIM_ODB=$results/6_final.odb \
        TRIM_SDC=$results/6_final.sdc TRIM_SPEF=$results/6_final.spef \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/trim_sta.tcl" \
        > "$work/timing_$corner.txt" 2>&1 \
        || fail "timing at the $corner corner failed (log $work/timing_$corner.txt)"
done

# FIGURES
python3 "$root/flow/trim_report.py" \
    --route-metrics "$logs/5_2_route.json" --route-drc "$reports/5_route_drc.rpt" \
    --sdc "$results/6_final.sdc" --slow "$work/timing_slow.txt" --fast "$work/timing_fast.txt"
