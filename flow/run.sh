#!/usr/bin/env bash
# Lescad sequencer through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${LESCAD_FLOW_WORK:-$root/build/flow}
input=$work/input
lib_dir=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools and the kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME must point at OpenROAD-flow-scripts' flow folder"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in openroad yosys sta klayout make python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on the path"
done
for corner in ss_n40C_1v60 ff_n40C_1v95; do
    [ -r "$lib_dir/sky130_fd_sc_hd__$corner.lib" ] || fail "missing Liberty $lib_dir/sky130_fd_sc_hd__$corner.lib"
done
typical_lib=$FLOW_HOME/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
[ -r "$typical_lib" ] || fail "missing Liberty $typical_lib"

# Copy the inputs into the build folder
echo "flow: preparing $work"
rm -rf "$work"
mkdir -p "$input" "$work/sta"
cp "$root/rtl/lescad_seq.sv" "$root/flow/config.mk" "$root/flow/constraint.sdc" "$root/flow/post_cts.tcl" "$input/"

# Run KLayout's DRC on one thread
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$input/sky130hd.lydrc"
grep -q '^threads(1)' "$input/sky130hd.lydrc" || fail "the DRC runset's thread count was not found"

# Run the flow from RTL to the finished block and its DRC
echo "flow: synthesis to finish and DRC, log in $work/flow.log"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" \
        FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$input/config.mk" \
        WORK_HOME="$work" \
        LESCAD_FLOW_INPUT="$input" \
        KLAYOUT_DRC_FILE="$input/sky130hd.lydrc" \
        OPENROAD_EXE="$(command -v openroad)" \
        OPENSTA_EXE="$(command -v sta)" \
        YOSYS_EXE="$(command -v yosys)" \
        NUM_CORES=2 \
        finish drc > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi

# Time the routed block at each corner
results=$work/results/sky130hd/lescad_seq/base
for corner in slow fast typical; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib; power=0 ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib; power=0 ;;
        typical) lib=$typical_lib; power=1 ;;
    esac
    echo "flow: timing at the $corner corner ($(basename "$lib"))"
    LESCAD_CORNER=$corner LESCAD_LIB=$lib LESCAD_POWER=$power \
        LESCAD_NETLIST=$results/6_final.v LESCAD_SPEF=$results/6_final.spef \
        LESCAD_SDC=$input/constraint.sdc \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta/$corner.rpt" 2>&1 \
        || { tail -n 20 "$work/sta/$corner.rpt" >&2; fail "OpenSTA stopped at the $corner corner"; }
done

# Print the figures
cd "$root"
python3 -m lescad.flowreport "$work"
