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
python3 - "$reports" "$logs" "$run" <<'EOF'
import json
import re
import sys
from pathlib import Path

reports, logs, run = (Path(folder) for folder in sys.argv[1:])


def fail(message):
    sys.exit(f"ctrl_flow: {message}")


def metric(path, key):
    metrics = json.loads(path.read_text())
    if key not in metrics:
        fail(f"{path} has no {key}")
    return metrics[key]


# Count router DRC markers in the report and check them against the router's own count
markers = sum(1 for line in (reports / "5_route_drc.rpt").read_text().splitlines()
              if line.startswith("violation type"))
route_count = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
if markers != route_count:
    fail(f"5_route_drc.rpt lists {markers} violations but the router counted {route_count}")

# Collect the slack and antenna lines of each corner
slack = {"setup": [], "hold": []}
antenna = []
for corner in ("slow", "fast"):
    text = (run / f"sta_{corner}.log").read_text()
    for kind in slack:
        found = re.findall(rf"^corner {corner} {kind} (-?[0-9.]+)$", text, re.M)
        if len(found) != 1:
            fail(f"no {kind} slack in sta_{corner}.log")
        slack[kind].append(float(found[0]))
    found = re.findall(rf"^corner {corner} antenna_nets ([0-9]+)$", text, re.M)
    if len(found) != 1:
        fail(f"no antenna count in sta_{corner}.log")
    antenna.append(int(found[0]))
    print(f"{corner} corner: setup slack {slack['setup'][-1]:.3f} ns, hold slack {slack['hold'][-1]:.3f} ns")

flow_setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
flow_hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
print(f"flow's own two-corner session: setup slack {flow_setup:.3f} ns, hold slack {flow_hold:.3f} ns")
print(f"router DRC violations {markers}, antenna nets {max(antenna)}")
area = metric(logs / "6_report.json", "finish__design__instance__area__stdcell")
core = metric(logs / "6_report.json", "finish__design__core__area")
print(f"violations = {markers + max(antenna)}")
print(f"setup_slack_ns = {min(slack['setup']):.4f}")
print(f"hold_slack_ns = {min(slack['hold']):.4f}")
print(f"area_um2 = {area:.2f}")
print(f"core_area_um2 = {core:.2f}")
EOF
