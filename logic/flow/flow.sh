#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh    Logic through the stock OpenROAD flow to a routed layout
# ------------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
logic=$(cd "$here/.." && pwd)
root=$(cd "$logic/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# Nothing is written under logic/ or the flow's own folder.
work=$(realpath -m "${1:-$root/build/flow}")
case "$work/" in
    "$logic"/*|"$(realpath -m "$FLOW_HOME")"/*)
        echo "flow.sh: $work lies inside logic/ or FLOW_HOME" >&2
        exit 2 ;;
esac
mkdir -p "$work"

threads=${NUM_CORES:-2}
(( threads >= 1 && threads <= 2 )) || threads=2
figures=$work/flow_figures.txt
nick=vernier_logic
results=$work/results/ihp-sg13g2/$nick/base
reports=$work/reports/ihp-sg13g2/$nick/base

# One variable of a makefile, read by make itself
make_variable() {
    printf 'print-variable:\n\t@echo $(%s)\n' "$2" \
        | make -s --no-print-directory -C "$(dirname "$1")" -f "$(basename "$1")" -f - print-variable
}

sources=$(make_variable "$logic/Makefile" SOURCES)
slow_lib=$(make_variable "$here/config.mk" SLOW_LIB_FILES)
fast_lib=$(make_variable "$here/config.mk" FAST_LIB_FILES)
for value in "$sources" "$slow_lib" "$fast_lib"; do
    [ -n "$value" ] || { echo "flow.sh: a source list or Liberty file is not set" >&2; exit 1; }
done

# The stock flow resumes from whatever it finds, so every run starts empty.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing" "$figures"
mkdir -p "$work/timing"

# ==============================================================================
# Stock flow
# ==============================================================================
if ! /usr/bin/time -f '%e %U %S' -o "$work/flow_time.txt" \
        make -C "$FLOW_HOME" --no-print-directory \
            DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$threads" \
            LOGIC_DIR="$logic" LOGIC_SOURCES="$sources" finish \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow.sh: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi
read -r wall user system < <(tail -n 1 "$work/flow_time.txt")

# ==============================================================================
# Timing at each corner
# ==============================================================================
for corner in slow fast; do
    case $corner in
        slow) liberty=$slow_lib ;;
        fast) liberty=$fast_lib ;;
    esac
    if ! TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_DIR=$work/timing \
            FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
            VERNIER_SDC=$here/constraint.sdc \
            openroad -no_init -no_splash -threads "$threads" -exit "$here/timing.tcl" \
            > "$work/timing/$corner.log" 2>&1; then
        tail -n 20 "$work/timing/$corner.log" >&2
        echo "flow.sh: timing at the $corner corner failed" >&2
        exit 1
    fi
done

# ==============================================================================
# Violations
# ==============================================================================
# Both reports are empty when they list nothing, so the counts are taken from
# the last summary of the router and of check_antennas in the route log, and
# the reports must exist and list no more than that.
route_log=$work/logs/ihp-sg13g2/$nick/base/5_2_route.log
drc_report=$reports/5_route_drc.rpt
antenna_report=$reports/drt_antennas.log
for file in "$route_log" "$drc_report" "$antenna_report"; do
    [ -f "$file" ] || { echo "flow.sh: $file is missing" >&2; exit 1; }
done
drc=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]\+\).*/\1/p' "$route_log" | tail -n 1)
antenna=$(sed -n 's/.*ANT-0002\].*Found \([0-9]\+\) net violations.*/\1/p' "$route_log" | tail -n 1)
[ -n "$drc" ] || { echo "flow.sh: no violation count in $route_log" >&2; exit 1; }
[ -n "$antenna" ] || { echo "flow.sh: no antenna count in $route_log" >&2; exit 1; }
listed=$(grep -c 'violation type:' "$drc_report" || true)
(( listed <= drc )) || drc=$listed

# ==============================================================================
# Figures
# ==============================================================================
{
    cat "$work/timing/slow.txt" "$work/timing/fast.txt"
    echo "route_drc_violations = $drc"
    echo "antenna_violations = $antenna"
    echo "flow_wall_s = $wall"
    echo "flow_cpu_s = $(echo "$user + $system" | bc)"
} > "$figures"
cat "$figures"
