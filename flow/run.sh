#!/bin/sh
# Builds maize_ctrl with the stock OpenROAD flow on sky130hd and prints its violations and worst slack.
set -eu

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS Makefile"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# Yosys's abc writes its scratch files under TMPDIR.
export TMPDIR=/tmp

# A run starts clean, so no report can be left from an earlier one.
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results

# The platform's KLayout DRC deck asks for four threads, and a run-time copy asks for one.
drc_deck=$work/sky130hd_one_thread.lydrc
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" >"$drc_deck"
grep -q '^threads(1)' "$drc_deck" || fail "$drc_deck: no threads() line to set"

# flow
log=$work/flow.log
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=maize NUM_CORES=2 KLAYOUT_DRC_FILE="$drc_deck" finish drc >"$log" 2>&1; then
    tail -n 30 "$log" >&2
    fail "the flow failed (log in $log)"
fi
echo "run.sh: the flow took $(( $(date +%s) - start )) s" >&2

# figures from the routed design
report=$work/report.log
if ! FLOW_RESULTS=$work/results/sky130hd/maize_ctrl/maize \
    FLOW_REPORTS=$work/reports/sky130hd/maize_ctrl/maize \
    FLOW_LOGS=$work/logs/sky130hd/maize_ctrl/maize FLOW_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" >"$report" 2>&1; then
    cat "$report" >&2
    fail "flow/report.tcl failed (log in $report)"
fi
grep -v '^[a-z_]* = ' "$report" >&2 || true
for figure in violations setup_slack_ns hold_slack_ns; do
    count=$(grep -c "^$figure = " "$report" || true)
    [ "$count" = 1 ] || fail "$report holds $count lines of '$figure = N', not one"
done
grep '^[a-z_]* = ' "$report"
