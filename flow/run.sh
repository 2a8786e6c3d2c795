#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh   read_ctrl through the stock OpenROAD flow, then its figures
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$(realpath -m "${1:-build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
python=${PYTHON:-python3}

fail() {
    echo "flow: $*" >&2
    exit 1
}

orfs() {
    make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# Fresh run, the flow's own folders only
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/sta_*

# Flow
orfs >"$work/flow.log" 2>&1 || fail "the flow stopped, see $work/flow.log"
times >"$work/flow.cpu"

results=$work/results/ihp-sg13g2/read_ctrl/base
reports=$work/reports/ihp-sg13g2/read_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
    [ -s "$file" ] || fail "the flow left no $file"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "the flow left no $reports/5_route_drc.rpt"

# OpenSTA, one corner at a time
corners=()
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$(orfs -s "print-$variable" | sed -n "s/^$variable: *//p")
    [ -n "$lib" ] || fail "config.mk gives no $variable"
    FLOW_LIB=$lib FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
    FLOW_SDC=$root/flow/read_ctrl.sdc FLOW_OUT=$work/sta_$corner \
        openroad -no_init -exit -threads 1 flow/report.tcl >"$work/sta_$corner.log" 2>&1 \
        || fail "OpenSTA stopped at $corner, see $work/sta_$corner.log"
    corners+=(--corner "$corner=$work/sta_$corner")
done

# Figures
"$python" scripts/flow_figures.py "${corners[@]}" --drc "$reports/5_route_drc.rpt"

# CPU time of the flow, from the second line of times (its children)
awk 'function seconds(text,  part) { split(text, part, /[ms]/); return part[1] * 60 + part[2] }
    NR == 2 { printf "flow_cpu_min = %.2f\n", (seconds($1) + seconds($2)) / 60 }' "$work/flow.cpu"
