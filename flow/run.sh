#!/usr/bin/env bash
# ISSRA sequencer flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/work-flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Set a short TMPDIR and a TERM, because Yosys' abc can hang without them.
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# keep tool state and the GUI's runtime folder out of HOME and /tmp
mkdir -p "$work/state" "$work/runtime"
chmod 700 "$work/runtime"
export XDG_STATE_HOME=$work/state
export XDG_RUNTIME_DIR=$work/runtime

design=issra_sequencer
flow_work=$work/flow
results=$flow_work/results/ihp-sg13g2/$design/base
logs=$flow_work/logs/ihp-sg13g2/$design/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() {
  echo "error: $*" >&2
  exit 1
}

# report tool versions
for tool in make openroad yosys sta klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
echo "make: $(make --version | head -n 1)"
echo "openroad: $(openroad -version 2>&1 | head -n 1)"
echo "yosys: $(yosys -V 2>&1 | head -n 1)"
echo "opensta: $(sta -version 2>&1 | head -n 1)"
echo "klayout: $(klayout -v 2>&1 | head -n 1)"

# start from an empty work folder
rm -rf "$flow_work"
mkdir -p "$flow_work"

# run the stock flow through the final report
echo "flow: synthesis to final report in $flow_work"
TIMEFORMAT='flow time: %R s wall, %U s user, %S s system'
status=0
time make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$flow_work" \
  NUM_CORES=2 \
  finish >"$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 40 "$work/flow.log" >&2
  fail "stock flow stopped with status $status (log in $work/flow.log)"
fi
for file in 1_2_yosys.v 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "flow result $file is missing"
done

# check that the clock gate survived synthesis
gates=$(grep -c '^ *sg13g2_lgcp_1 ' "$results/6_final.v" || true)
[ "$gates" -eq 1 ] || fail "expected one sg13g2_lgcp_1 in the routed netlist, found $gates"
echo "clock gate: sg13g2_lgcp_1 $(grep -o 'sg13g2_lgcp_1 [^ (]*' "$results/6_final.v" | cut -d' ' -f2) kept"

# read the routing figures
python3 - "$logs/5_2_route.json" "$logs/5_2_route.log" <<'EOF'
import json
import re
import sys

metrics_path, log_path = sys.argv[1:3]
with open(metrics_path) as handle:
    metrics = json.load(handle)
with open(log_path) as handle:
    log = handle.read()

# cross-check the metric against the router's last iteration
counts = re.findall(r"Number of violations = (\d+)\.", log)
if "detailedroute__route__drc_errors" not in metrics or not counts:
    sys.exit("error: detailed route violation count not reported")
violations = metrics["detailedroute__route__drc_errors"]
if int(counts[-1]) != violations:
    sys.exit(f"error: router log says {counts[-1]} violations, metrics say {violations}")
print(f"route_violations = {violations}")

nets = re.findall(r"Found (\d+) net violations", log)
pins = re.findall(r"Found (\d+) pin violations", log)
if not nets or not pins:
    sys.exit("error: antenna check not reported after detailed route")
print(f"antenna_violations = {nets[-1]}")
print(f"antenna_pin_violations = {pins[-1]}")
EOF

# time each corner alone with the extracted parasitics
echo "timing: OpenSTA on 6_final.v with the flow's OpenRCX SPEF, one Liberty at a time"
for corner in slow fast; do
  case $corner in
    slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  [ -s "$lib" ] || fail "Liberty $lib is missing"
  status=0
  STA_CORNER=$corner STA_LIB=$lib STA_RESULTS=$results STA_SDC=$root/flow/$design.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" >"$work/sta_$corner.log" 2>&1 || status=$?
  if [ "$status" -ne 0 ] || grep -q '^Error' "$work/sta_$corner.log"; then
    tail -n 20 "$work/sta_$corner.log" >&2
    fail "OpenSTA failed at the $corner corner (log in $work/sta_$corner.log)"
  fi
  grep -E '^(worst|no) ' "$work/sta_$corner.log" || true
  for kind in setup hold; do
    if ! grep -E "^${kind}_slack_${corner}_ns = -?[0-9]" "$work/sta_$corner.log"; then
      grep -q "^no $kind path" "$work/sta_$corner.log" || fail "no $kind slack at the $corner corner"
    fi
  done
done
