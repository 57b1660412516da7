#!/usr/bin/env bash
# ==============================================================================
# run.sh : routed ORFS run of the SAR logic and its figures
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
design=$root/flow/rdc_sar
work=${SIGNOFF_DIR:-$root/build/flow}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

# Earlier results are removed because make does not see a changed config or SDC
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{results,logs,reports,objects} "$work/figures.txt"

# make runs in the work folder, so stray files from the tools land there and
# the flow's own tree stays untouched.
orfs=(make -f "$FLOW_HOME/Makefile" -C "$work"
      DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work"
      FLOW_HOME="$FLOW_HOME" NUM_CORES=2)

if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

if ! "${orfs[@]}" run RUN_SCRIPT="$design/figures.tcl" \
        RUN_LOG_NAME_STEM=figures FIGURES_FILE="$work/figures.txt" \
        > "$work/figures.log" 2>&1; then
    tail -n 20 "$work/figures.log" >&2
    echo "run.sh: the figures could not be read, see $work/figures.log" >&2
    exit 1
fi

number='-?[0-9]+(\.[0-9]+)?'
pattern="^(setup_slack_ns = $number|hold_slack_ns = $number|violations = [0-9]+)\$"
if [[ ! -f $work/figures.txt ]] || [[ $(grep -cE "$pattern" "$work/figures.txt") -ne 3 ]]; then
    echo "run.sh: expected three figures in $work/figures.txt" >&2
    exit 1
fi
cat "$work/figures.txt"
