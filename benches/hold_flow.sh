#!/usr/bin/env bash
set -euo pipefail

die() {
    echo "hold_flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
[ -f "$FLOW_HOME/Makefile" ] || die "no ORFS flow at FLOW_HOME=$FLOW_HOME"
[ -d "$PDK_ROOT/ihp-sg13g2" ] || die "no ihp-sg13g2 kit under PDK_ROOT=$PDK_ROOT"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null 2>&1 || die "$tool not found"
done

# the run folders: under signoff's folder for a bench, else under build/
if [ -n "${SIGNOFF_DIR:-}" ]; then
    mkdir -p "$SIGNOFF_DIR/flow"
    work=$(cd "$SIGNOFF_DIR/flow" && pwd)
else
    mkdir -p build/flow
    work=$root/build/flow
fi

design=ihp-sg13g2/hold_ctrl/base
logs=$work/logs/$design
reports=$work/reports/$design
results=$work/results/$design
flow_log=$work/hold_flow.log

# every run starts afresh, so that no earlier result stands in for a step
rm -rf "$work/logs/$design" "$work/objects/$design" "$reports" "$results"
: >"$flow_log"

# one make at a time, on two threads
for step in synth floorplan place cts route finish; do
    if ! make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/hold_ctrl/config.mk" \
        FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" NUM_CORES=2 \
        "$step" >>"$flow_log" 2>&1; then
        die "the flow's step $step failed, see $flow_log"
    fi
done

# the last match of an extended regular expression's first group in a file
last_match() {
    local file=$1 pattern=$2
    [ -f "$file" ] || die "$file is missing"
    sed -nE "s/.*$pattern.*/\\1/p" "$file" | tail -n 1
}

is_count() {
    [[ $1 =~ ^[0-9]+$ ]]
}

# routing DRC: the detailed router's last count, which its report must agree with
route_log=$logs/5_2_route.log
grep -q 'Complete detail routing' "$route_log" 2>/dev/null ||
    die "$route_log does not show the detailed route finished"
route_drc=$(last_match "$route_log" 'Number of violations = ([0-9]+)\.')
is_count "$route_drc" || die "no violation count in $route_log"
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || die "$drc_report is missing"
listed=$(grep -c '^[[:space:]]*violation type:' "$drc_report" || true)
[ "$listed" -eq "$route_drc" ] ||
    die "$route_log counts $route_drc routing violations but $drc_report lists $listed"

# antennas: the check after detailed routing, nets that break the rule
antenna=$(last_match "$route_log" 'Found ([0-9]+) net violations')
is_count "$antenna" || die "no antenna check in $route_log"

# finish: it must have timed both corners; it reports no DRC count of its own
final_log=$logs/6_report.log
metrics=$logs/6_report.json
for corner in slow fast; do
    grep -q "^read_liberty -corner $corner " "$final_log" 2>/dev/null ||
        die "$final_log does not load the $corner corner's Liberty"
done
[ -f "$metrics" ] || die "$metrics is missing"

# worst slack over every corner loaded at finish, in ns
slack() {
    python3 - "$metrics" "$1" <<'EOF'
import json, math, sys
try:
    value = json.load(open(sys.argv[1]))[sys.argv[2]]
    value = float(value)
except (OSError, ValueError, KeyError, TypeError):
    sys.exit(1)
# the timer gives 1e30 where no path is timed
if not math.isfinite(value) or abs(value) >= 1e29:
    sys.exit(1)
print(f"{value:.4f}")
EOF
}
setup=$(slack finish__timing__setup__ws) ||
    die "no finite setup slack (finish__timing__setup__ws) in $metrics"
hold=$(slack finish__timing__hold__ws) ||
    die "no finite hold slack (finish__timing__hold__ws) in $metrics"

echo "violations = $((route_drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
