#!/usr/bin/env bash
# Calibration logic through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/cal/base
cores=${NUM_CORES:-2}

# Check the tools
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"
for tool in make openroad yosys sta iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES="$cores")

# Run the stock flow from a clean folder
echo "flow: cal on sky130hd with $cores cores into build/flow"
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
"${orfs[@]}" >"$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see build/flow/flow.log" >&2
    exit 1
}
echo "flow: routed in $(( $(date +%s) - start )) s"

# Record the Liberty files that the flow used at each corner
"${orfs[@]}" -s print-LIB_FILES print-SLOW_LIB_FILES print-FAST_LIB_FILES \
    | sed -e 's/[[:space:]]*$//' -e 's/^LIB_FILES:/typical/' -e 's/^SLOW_LIB_FILES:/slow/' -e 's/^FAST_LIB_FILES:/fast/' \
    >"$work/liberty.txt"
for corner in typical slow fast; do
    grep -q "^$corner \S*\.lib$" "$work/liberty.txt" \
        || { echo "flow: no single $corner Liberty file in the flow's settings" >&2; exit 1; }
done

# Simulate the search on the routed netlist for its toggles
echo "flow: simulating the search on the routed netlist"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DVCD_FILE="\"$work/search.vcd\"" \
    -s cal_activity -o "$work/search.vvp" \
    flow/activity.sv "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
vvp -n "$work/search.vvp"

# Report the power at the typical corner
echo "flow: power at the typical corner"
FLOW_LIBERTY=$(awk '$1 == "typical" {print $2}' "$work/liberty.txt") \
FLOW_NETLIST=$results/6_final.v FLOW_SPEF=$results/6_final.spef \
FLOW_SDC=$root/flow/cal.sdc FLOW_VCD=$work/search.vcd \
    sta -no_init -no_splash -exit flow/power.tcl >"$work/power_typical.part" 2>&1 \
    || { cat "$work/power_typical.part" >&2; echo "flow: power analysis failed" >&2; exit 1; }
grep -E "^(Annotated|unannotated|Total)" "$work/power_typical.part"

# Publish the report last, so that make sees only a finished flow
mv "$work/power_typical.part" "$work/power_typical.rpt"
echo "flow: done in $(( $(date +%s) - start )) s"
