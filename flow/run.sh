#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# figures
# the slacks are the final report's worst over both corners, and the violations
# add the router's markers to the nets that fail the antenna check
logs=$work/logs/ihp-sg13g2/pgood_ctrl/base
results=$work/results/ihp-sg13g2/pgood_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.gds" "$logs/5_2_route.json" "$logs/6_report.json"; do
  if [ ! -s "$file" ]; then
    echo "missing $file" >&2
    exit 1
  fi
done

python3 - "$logs" <<'PYTHON'
import json
import math
import sys

logs = sys.argv[1]
with open(f"{logs}/5_2_route.json") as file:
    route = json.load(file)
with open(f"{logs}/6_report.json") as file:
    final = json.load(file)

violations = [route["detailedroute__route__drc_errors"], route["detailedroute__antenna__violating__nets"]]
slacks = [final["finish__timing__setup__ws"], final["finish__timing__hold__ws"]]
if not all(isinstance(count, int) and count >= 0 for count in violations):
    sys.exit(f"unreadable violation counts {violations}")
if not all(isinstance(slack, (int, float)) and math.isfinite(slack) for slack in slacks):
    sys.exit(f"unreadable slacks {slacks}")

print(f"route_violations = {sum(violations)}")
print(f"setup_slack_ns = {slacks[0]:.3f}")
print(f"hold_slack_ns = {slacks[1]:.3f}")
PYTHON
