#!/usr/bin/env bash
# ============================================================================
# controller_flow.sh    Controller from RTL to routed layout, and figures
# ============================================================================
set -euo pipefail
: "${FLOW_HOME:?must name the OpenROAD flow folder}"

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
work=$out/orfs
results=$work/results/ihp-sg13g2/hilrow_controller/base
reports=$work/reports/ihp-sg13g2/hilrow_controller/base
logs=$work/logs/ihp-sg13g2/hilrow_controller/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

fail() {
  echo "controller_flow: $*" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Stock flow, from scratch
# ----------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
for stage in synth floorplan place cts route finish; do
  echo "controller_flow: $stage, $((SECONDS - start)) s"
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 "$stage" >> "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log"; fail "$stage failed, see $work/flow.log"; }
done
echo "controller_flow: done, $((SECONDS - start)) s"

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
# The router's last report lists one 'violation type' a marker, and its
# log closes every pass with the count. Both must agree.

[[ -f $reports/5_route_drc.rpt ]] || fail "the router wrote no final report"
markers=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
last=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
[[ -n $last ]] || fail "no violation count in the router's log"
[[ $markers == "$last" ]] || fail "the router's report has $markers markers, its log $last"
echo "routing_violations = $markers"

# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------

for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  CORNER=$corner LIBERTY=$liberty RESULTS=$results SDC=$root/flow/hilrow_controller.sdc \
    openroad -no_init -no_splash -exit "$root/flow/corner_timing.tcl" \
    > "$out/timing_$corner.log" 2>&1 || fail "timing at $corner failed, see $out/timing_$corner.log"
  for kind in setup hold core_setup core_hold; do
    line=$(grep -E "^${kind}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$out/timing_$corner.log" || true)
    [[ -n $line ]] || fail "no $kind slack at $corner in $out/timing_$corner.log"
    value=${line##* }
    awk -v v="$value" 'BEGIN { exit !(v > -1000 && v < 1000) }' \
      || fail "$kind slack at $corner reads $value, so some path is unconstrained"
    echo "$line"
  done
done

# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------

metrics=$logs/6_report.json
[[ -f $metrics ]] || metrics=$(ls "$logs"/6_*.json 2>/dev/null | head -n 1)
python3 - "$metrics" <<'PYTHON' || fail "no area or cell count in the final metrics"
import json, sys
metrics = json.load(open(sys.argv[1]))
print("area_um2 = %.1f" % metrics["finish__design__instance__area__stdcell"])
print("cells = %d" % metrics["finish__design__instance__count__stdcell"])
PYTHON
