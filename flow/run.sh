#!/usr/bin/env bash
# Places and routes krill_ctrl in the kit's stock flow and prints its slack and violations.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/krill_ctrl/base
logs=$work/logs/ihp-sg13g2/krill_ctrl/base
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow: the stock flow failed"; exit 1; }
echo "flow: $(( $(date +%s) - start )) s in the stock flow"

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" \
            "$logs/5_3_fillcell.json" "$logs/6_report.json"; do
    [ -s "$file" ] || { echo "flow: $file is missing"; exit 1; }
done

# SLACK AT EACH CORNER
# The flow extracts one SPEF, which both corners read.
cat > "$work/slack.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $root/flow/krill_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
puts "slack: setup [sta::worst_slack -corner slow -max]"
puts "slack: hold [sta::worst_slack -corner fast -min]"
TCL
openroad -exit -no_init "$work/slack.tcl" > "$work/slack.log" 2>&1 || { cat "$work/slack.log"; exit 1; }

# FIGURES
python3 - "$work/slack.log" "$logs" <<'PY'
import json, re, sys

slack_log, logs = sys.argv[1], sys.argv[2]
slack = {}
for line in open(slack_log):
    match = re.fullmatch(r"slack: (setup|hold) (\S+)\s*", line)
    if match:
        slack[match[1]] = float(match[2])
if set(slack) != {"setup", "hold"} or any(abs(value) > 1e6 for value in slack.values()):
    sys.exit(f"flow: no slack read from {slack_log}")

# Detailed-route DRC errors, antenna nets and the final electrical checks
keys = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "5_3_fillcell.json": ["design__violations"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout"],
}
violations = 0
for name, wanted in keys.items():
    metrics = json.load(open(f"{logs}/{name}"))
    for key in wanted:
        if not isinstance(metrics.get(key), int):
            sys.exit(f"flow: {key} missing from {name}")
        violations += metrics[key]
final = json.load(open(f"{logs}/6_report.json"))
print(f"flow: {final.get('finish__design__instance__count__stdcell')} cells besides fill, "
      f"{final.get('finish__design__instance__count__class:sequential_cell')} of them flip-flops")
print(f"setup_slack_ns = {slack['setup']:.4f}")
print(f"hold_slack_ns = {slack['hold']:.4f}")
print(f"violations = {violations}")
PY
echo "flow: $(( $(date +%s) - start )) s in all"
