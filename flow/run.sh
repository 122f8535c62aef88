#!/bin/bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# a fresh run every time, so that no stage is left over from older RTL or settings
for folder in logs objects reports results; do
  rm -rf "$work/$folder/sky130hd/tune_ctrl"
done

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; echo "flow failed, see $work/flow.log" >&2; exit 1; }

python3 - "$work/reports/sky130hd/tune_ctrl/base/6_corners.rpt" \
  "$work/logs/sky130hd/tune_ctrl/base/5_2_route.json" <<'PY'
import json
import re
import sys

corner_report, route_metrics = sys.argv[1:3]

# worst of setup and hold at each corner
slack = {}
section = None
with open(corner_report) as report:
    for line in report:
        header = re.match(r"corner (\w+) path_delay (max|min)$", line.strip())
        if header:
            section = header.groups()
            slack.setdefault(section, [])
            continue
        found = re.match(r"\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)", line)
        if found and section:
            slack[section].append(float(found.group(1)))

for corner in ("slow", "fast"):
    worst = []
    for delay in ("max", "min"):
        values = slack.get((corner, delay))
        if not values:
            sys.exit(f"no {delay} slack for corner {corner} in {corner_report}")
        worst.append(min(values))
    print(f"slack_{corner}_ns = {min(worst):.3f}")

# routing and antenna violations after detailed routing
with open(route_metrics) as metrics_file:
    metrics = json.load(metrics_file)
keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
missing = [key for key in keys if key not in metrics]
if missing:
    sys.exit(f"{route_metrics} lacks {', '.join(missing)}")
print(f"violations = {sum(int(metrics[key]) for key in keys)}")
PY
