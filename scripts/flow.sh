#!/usr/bin/env bash
# The stock OpenROAD flow (ORFS in $FLOW_HOME, sky130hd) for rtl/filam_ctrl.sv, routed, then
# the figures that the sign-off judges (scripts/flow_figures.py), one "name = number" a line.
# usage: bash scripts/flow.sh [WORK_DIR]      default build/flow; NUM_CORES defaults to nproc
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "${1:-build/flow}"
work=$(cd "${1:-build/flow}" && pwd)

# every run starts empty; KLayout writes under HOME and XDG_RUNTIME_DIR, kept in the folder
rm -rf "$work"/{logs,objects,reports,results,home,xdg} "$work/flow.log"
mkdir -p "$work/home" "$work/xdg" && chmod 700 "$work/xdg"
cd "$work"
if ! HOME="$work/home" XDG_RUNTIME_DIR="$work/xdg" make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/filam_ctrl/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-$(nproc)}" >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow.sh: the flow failed, log in $work/flow.log" >&2
  exit 1
fi
python3 "$root/scripts/flow_figures.py" "$work"
