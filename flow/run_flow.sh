#!/usr/bin/env bash
# ==============================================================================
#  run_flow.sh    Controller through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-${SIGNOFF_DIR:-$root/build}/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

# place and route
make -C "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" POSTA_ROOT="$root" \
    finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; exit 1; }

# sign-off timing and routing figures
results="$work/results/sky130hd/posta_ctrl/base"
reports="$work/reports/sky130hd/posta_ctrl/base"
RESULTS="$results" REPORTS="$reports" SDC="$root/flow/posta_ctrl.sdc" \
    openroad -exit -no_init "$root/flow/figures.tcl" > "$work/figures.log" 2>&1 \
    || { tail -40 "$work/figures.log" >&2; exit 1; }
grep -E '^(setup_slack_ns|hold_slack_ns|violations|antenna_violations|cells) = ' "$work/figures.log"
