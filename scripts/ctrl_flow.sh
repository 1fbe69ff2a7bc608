#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# --same-as FOLDER compares the routed netlist and SPEF with an earlier run's, the one that make
# converted for the benches
same_as=
if [ "${1:-}" = --same-as ]; then
    same_as=$(cd "$root" && realpath -m "${2:?--same-as needs a folder}")
    shift 2
fi
if [ $# -gt 0 ]; then
    work=$(realpath -m "$1")
else
    work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/ctrl_flow
fi

for tool in make openroad yosys klayout; do
    command -v "$tool" > /dev/null || { echo "ctrl_flow: $tool not found" >&2; exit 2; }
done
[ -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" ] || { echo "ctrl_flow: no flow in $FLOW_HOME" >&2; exit 2; }

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# stock flow, with every product under the work folder
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/ctrl/config.mk" WORK_HOME="$work"
      NUM_CORES="${NUM_CORES:-2}")
if ! "${flow[@]}" finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "ctrl_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
results=$work/results/sky130hd/sram_ctrl/base
logs=$work/logs/sky130hd/sram_ctrl/base

# timing at both corners on the extracted layout
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
CTRL_RESULTS=$results CTRL_SDC=$root/flow/ctrl/constraint.sdc \
SLOW_LIB_FILES=$lib/sky130_fd_sc_hd__ss_n40C_1v35.lib FAST_LIB_FILES=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/ctrl/report.tcl" > report.log 2>&1 || {
    tail -n 20 report.log >&2
    echo "ctrl_flow: timing report failed, see $work/report.log" >&2
    exit 1
}

value() {
    local found
    found=$(grep -E "^$1 = " "$2" | tail -n 1 | sed -E "s/^$1 = //" || true)
    [[ $found =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "ctrl_flow: no $1 in $2" >&2; exit 1; }
    echo "$found"
}
setup=$(value worst_setup_ns report.log)
hold=$(value worst_hold_ns report.log)
electrical=$(value electrical_violations report.log)
antenna=$(value antenna_violations report.log)

# the detailed router's count after its last iteration
route=$(grep -E "Number of violations = [0-9]+" "$logs/5_2_route.log" | tail -n 1 | sed -E 's/.*= ([0-9]+).*/\1/' || true)
[[ $route =~ ^[0-9]+$ ]] || { echo "ctrl_flow: no violation count in 5_2_route.log" >&2; exit 1; }

if [ -n "$same_as" ]; then
    earlier=$same_as/results/sky130hd/sram_ctrl/base
    differences=0
    for file in 6_final.v 6_final.spef; do
        [ -f "$earlier/$file" ] || { echo "ctrl_flow: no $file in $earlier" >&2; exit 1; }
        count=$(diff <(grep -v '^\*DATE' "$earlier/$file") <(grep -v '^\*DATE' "$results/$file") | grep -c '^[<>]' || true)
        differences=$((differences + count))
    done
    echo "netlist_differences = $differences"
fi

echo "route_violations = $route"
echo "antenna_violations = $antenna"
echo "electrical_violations = $electrical"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((route + antenna + electrical))"
