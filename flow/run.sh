#!/bin/bash
# ============================================================================
# run.sh  Sequencer through the stock OpenROAD flow
# ============================================================================

set -u
cd "$(dirname "$0")/.."
root=$(pwd)

flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build}/flow
platform=ihp-sg13g2
logs=$work/logs/$platform/sequencer/base
reports=$work/reports/$platform/sequencer/base

# A run always starts from nothing, so no figure comes from an older run.
rm -rf "$work"
mkdir -p "$work"

# ----------------------------------------------------------------------------
# Flow, up to the final report
# ----------------------------------------------------------------------------

# The flow's lvs target fails as installed, so the run stops at finish.
start_time=$(date +%s)
if ! make -C "$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=2 \
        finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow took $(( $(date +%s) - start_time )) s" >&2

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

failed=0

# worst KIND slack of the slow and fast corners
worst_slack() {
    awk -v kind="$1" '
        $2 == kind && $3 ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ {
            if (!(1 in worst) || $3 < worst[1]) worst[1] = $3
            seen[$1] = 1
        }
        END { if (("slow" in seen) && ("fast" in seen)) printf "%.4f\n", worst[1] }
    ' "$reports/6_corner_slack.rpt" 2>/dev/null
}

# DRC violations left by detailed route, plus nets that break the antenna rule
count_violations() {
    python3 - "$logs/5_2_route.json" <<'END' 2>/dev/null
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"])
      + int(metrics["detailedroute__antenna__violating__nets"]))
END
}

setup=$(worst_slack setup)
hold=$(worst_slack hold)
violations=$(count_violations)

for figure in setup hold violations; do
    if [ -z "${!figure}" ]; then
        echo "$figure: no figure found in the flow's reports" >&2
        failed=1
    fi
done
[ "$failed" -eq 0 ] || exit 1

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
