#!/usr/bin/env bash
#==============================================================================
# flow.sh  wl_code_reg through the stock OpenROAD flow
#==============================================================================

set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
VARIANT=base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Log tails lose their equals signs, so they make no figure
show_tail() {
    tail -n 15 "$1" | sed 's/=/:/g' >&2
}

[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME names no flow"
for tool in make yosys openroad python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on the path"
done

WORK=$(realpath -m "$SIGNOFF_DIR")/orfs
RESULTS=$WORK/results/sky130hd/wl_code_reg/$VARIANT
LOGS=$WORK/logs/sky130hd/wl_code_reg/$VARIANT
mkdir -p "$WORK"
cd "$WORK"

# Yosys keeps a history file in the home folder and the image step a Qt
# runtime folder in /tmp, so both are moved into the run folder
export XDG_STATE_HOME=$WORK/xdg/state
export XDG_CACHE_HOME=$WORK/xdg/cache
export XDG_CONFIG_HOME=$WORK/xdg/config
export XDG_RUNTIME_DIR=$WORK/xdg/runtime
mkdir -p -m 700 "$XDG_STATE_HOME" "$XDG_CACHE_HOME" "$XDG_CONFIG_HOME" "$XDG_RUNTIME_DIR"

# WORK_HOME is always given, because its default writes into FLOW_HOME
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" FLOW_VARIANT="$VARIANT" NUM_CORES=1 "$@"
}

setting() {
    local value
    value=$(orfs -s "print-$1" | sed -n "s/^$1: //p")
    [ -n "$value" ] || fail "the configuration sets no $1"
    echo "$value"
}

#------------------------------------------------------------------------------
# Synthesis to routed layout
#------------------------------------------------------------------------------

start=$(date +%s)
if ! orfs > "$WORK/flow.log" 2>&1; then
    show_tail "$WORK/flow.log"
    fail "the flow failed, see $WORK/flow.log"
fi
echo "flow: routed in $(( $(date +%s) - start )) s" >&2

#------------------------------------------------------------------------------
# Slack per corner
#------------------------------------------------------------------------------

SLOW_LIB_FILES=$(setting SLOW_LIB_FILES)
FAST_LIB_FILES=$(setting FAST_LIB_FILES)

if ! RESULTS_DIR="$RESULTS" SLOW_LIB_FILES="$SLOW_LIB_FILES" FAST_LIB_FILES="$FAST_LIB_FILES" \
     openroad -no_init -no_splash -exit "$ROOT/flow/slack.tcl" > "$WORK/slack.log" 2>&1; then
    show_tail "$WORK/slack.log"
    fail "the slack report failed, see $WORK/slack.log"
fi

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

python3 "$ROOT/flow/flow_figures.py" --slack "$WORK/slack.log" --route "$LOGS/5_2_route.json" \
    --report "$LOGS/6_report.json"
