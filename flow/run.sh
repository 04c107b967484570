#!/usr/bin/env bash
# ============================================================================
# run.sh  lesca_ctrl through the stock OpenROAD flow
# ============================================================================
# Runs ORFS in build/flow (FLOW_DIR) from RTL to the routed, filled design, with the
# project's config.mk and SDC. The flow bench reads what it leaves.
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
FLOW_DIR="${FLOW_DIR:-$ROOT/build/flow}"
: "${FLOW_HOME:?FLOW_HOME is not set (the OpenROAD flow scripts)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

# abc hangs with a long TMPDIR or with TERM unset or dumb
export TMPDIR=/tmp
export TERM=xterm
export LESCA_ROOT="$ROOT"
# Four threads at most: the placer and router spend more CPU than they save beyond that.
cores=$(nproc)
export NUM_CORES="${FLOW_CORES:-$(( cores < 4 ? cores : 4 ))}"

rm -rf "$FLOW_DIR"
mkdir -p "$FLOW_DIR"
cd "$FLOW_DIR"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$FLOW_DIR" \
    > flow.log 2>&1 || { tail -40 flow.log >&2; echo "the flow failed (log $FLOW_DIR/flow.log)" >&2; exit 1; }
final="$FLOW_DIR/results/ihp-sg13g2/lesca_ctrl/base"
for part in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    [ -s "$final/$part" ] || { echo "the flow wrote no $part" >&2; exit 1; }
done
echo "flow: routed lesca_ctrl in $final"
