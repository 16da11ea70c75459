#!/bin/bash
# ==============================================================================
# logic_flow.sh    Stock OpenROAD flow on sar_logic, slack and violations
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/logic_flow

: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# make runs from the work folder, because the final extraction writes a
# scratch file to the current directory and the stock tree must stay untouched.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

status=0
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/sar_logic.mk" WEILO_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=1 \
    OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
    finish > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    echo "stock flow failed with status $status, see $work/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Figures from the run's own reports
# ------------------------------------------------------------------------------
# The metrics take the worst path over every corner that the run loaded, so
# the finish log must show both Liberty corners read.
logs=$work/logs/sky130hd/sar_logic/base
reports=$work/reports/sky130hd/sar_logic/base

for corner in slow fast; do
    grep -q "^read_liberty -corner $corner " "$logs/6_report.log" || {
        echo "no $corner Liberty read in $logs/6_report.log" >&2
        exit 1
    }
done

python3 - "$logs" "$reports" <<'PYTHON'
import json
import re
import sys

logs, reports = sys.argv[1:3]


def metric(path, key):
    with open(path) as handle:
        value = json.load(handle).get(key)
    if not isinstance(value, (int, float)):
        sys.exit(f"{key} missing or not a number in {path}")
    return value


setup = metric(f"{logs}/6_report.json", "finish__timing__setup__ws")
hold = metric(f"{logs}/6_report.json", "finish__timing__hold__ws")
violations = metric(f"{logs}/5_2_route.json", "detailedroute__route__drc_errors")

# the text report must agree with the metrics it was written beside
with open(f"{reports}/6_finish.rpt") as handle:
    found = re.search(r"^worst slack max (\S+)$", handle.read(), re.MULTILINE)
if not found or abs(float(found.group(1)) - setup) > 0.006:
    sys.exit(f"worst setup slack in 6_finish.rpt does not match the metric {setup}")
with open(f"{reports}/5_route_drc.rpt") as handle:
    listed = sum(1 for line in handle if line.startswith("violation type"))
if listed != violations:
    sys.exit(f"5_route_drc.rpt lists {listed} violations, the metric {violations}")

print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"route_violations = {violations}")
PYTHON
