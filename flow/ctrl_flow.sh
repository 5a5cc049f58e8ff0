#!/usr/bin/env bash
# SISBAR controller through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-}}
if [ -z "$run" ]; then
  echo "usage: flow/ctrl_flow.sh RUN_FOLDER (or set SIGNOFF_DIR)" >&2
  exit 2
fi

fail() {
  echo "ctrl_flow: $*" >&2
  exit 1
}

# Check the tools and the kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at ORFS's flow folder"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A corner_lib=(
  [slow]=$libs/sky130_fd_sc_hd__ss_n40C_1v60.lib
  [fast]=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
)
for corner in slow fast; do
  [ -f "${corner_lib[$corner]}" ] || fail "missing Liberty: ${corner_lib[$corner]}"
done

# Start from an empty work folder
mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs
rm -rf "$work"
mkdir -p "$work"
log=$run/ctrl_flow.log
: > "$log"
echo "run folder $run"

# Run the flow stage by stage
# yosys-abc hangs with a long TMPDIR. The flags of a make that runs this script (make test in CI)
# are cleared, because ORFS's make would take its command-line variables as its own.
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
  stage_start=$(date +%s)
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    "$stage" >> "$log" 2>&1 || fail "stage $stage failed, see $log"
  echo "stage $stage done in $(( $(date +%s) - stage_start )) s"
done
echo "flow done in $(( $(date +%s) - start )) s"

results=$work/results/sky130hd/sisbar_ctrl/base
reports=$work/reports/sky130hd/sisbar_ctrl/base
logs=$work/logs/sky130hd/sisbar_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
            "$logs/5_2_route.json" "$logs/6_report.json"; do
  [ -f "$file" ] || fail "missing $file"
done

# Time the routed block at each corner alone
for corner in slow fast; do
  CTRL_CORNER=$corner CTRL_LIB=${corner_lib[$corner]} CTRL_RESULTS=$results \
    CTRL_SDC=$root/flow/sisbar_ctrl.sdc \
    openroad -no_init -exit "$root/flow/ctrl_sta.tcl" > "$run/sta_$corner.log" 2>&1 ||
    fail "timing at the $corner corner failed, see $run/sta_$corner.log"
  echo "timing at the $corner corner done"
done

# Read the figures and print them
python3 "$root/flow/flow_figures.py" "$reports" "$logs" "$run"
