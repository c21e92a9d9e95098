#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
work=${SIGNOFF_DIR:-build}/flow
stage=ihp-sg13g2/auccfd_trim/base

rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# FLOW
# make runs in the work folder, so that whatever the tools write to their own folder stays there.
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME=. \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow: a step of the flow failed, see $work/flow.log" >&2
  exit 1
fi

# DRC
# The platform's deck runs without its global density rules, which hold for a whole filled chip
# and not for a block.
if ! klayout -zz -rd in_gds="$work/results/$stage/6_final.gds" \
    -rd report_file="$work/reports/$stage/6_drc.lyrdb" -rd densityRules=false \
    -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1; then
  tail -30 "$work/drc.log" >&2
  echo "flow: KLayout DRC failed, see $work/drc.log" >&2
  exit 1
fi

# FIGURES
python3 -m auccfd_measure.flow "$work"
