#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   Stock OpenROAD flow of trim_ctrl, through to final
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"

# The flow's targets do not depend on config.mk or the SDC, so an earlier
# run is removed rather than brought up to date.
for folder in logs objects reports results; do
    rm -rf "$work/$folder/sky130hd/trim_ctrl"
done

# The stages run in the run folder, so that the tools' scratch files (the
# extractor's trim_ctrl.totCap) stay out of the flow's own folder.
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/trim_ctrl/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
