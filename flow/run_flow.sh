#!/usr/bin/env bash
set -euo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
WORK="$ROOT/build/flow"
VARIANT=base
CORES=2
LOG="$WORK/flow.log"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad sta klayout python3; do
  command -v "$tool" >/dev/null || { echo "run_flow: $tool not found" >&2; exit 1; }
done

# KLayout and Yosys need a writable HOME and TMPDIR
mkdir -p "$WORK"
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ] || [ ! -w "$HOME" ]; then
  export HOME="$WORK/home"
  mkdir -p "$HOME"
fi
if [ -z "${TMPDIR:-}" ] || [ ! -w "${TMPDIR}" ]; then
  export TMPDIR=/tmp
fi

# one run at a time in this work folder
exec 9>"$WORK/lock"
flock -n 9 || { echo "run_flow: another flow run holds $WORK" >&2; exit 1; }

# FRESH WORK FOLDER
for folder in logs objects reports results; do
  rm -rf "$WORK/$folder/ihp-sg13g2/ssece_ctrl/$VARIANT"
done
rm -f "$LOG"

# ORFS
# make runs from the work folder, because some steps write into the current directory.
orfs=(make --file="$FLOW_HOME/Makefile" --no-print-directory
      DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" FLOW_VARIANT="$VARIANT"
      NUM_CORES="$CORES")
if ! (cd "$WORK" && "${orfs[@]}" finish) >>"$LOG" 2>&1; then
  tail -n 40 "$LOG" >&2
  echo "run_flow: ORFS failed, see $LOG" >&2
  exit 1
fi

RESULTS="$WORK/results/ihp-sg13g2/ssece_ctrl/$VARIANT"
REPORTS="$WORK/reports/ihp-sg13g2/ssece_ctrl/$VARIANT"
LOGS="$WORK/logs/ihp-sg13g2/ssece_ctrl/$VARIANT"

# DRC
# The flow's own deck, with its density rules switched off. They judge the whole chip
# (global density and 800 um windows), and the block gets its fill at the top level.
if ! klayout -zz -rd in_gds="$RESULTS/6_final.gds" -rd report_file="$REPORTS/block_drc.lyrdb" \
     -rd densityRules=false -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
     >"$LOGS/block_drc.log" 2>&1; then
  tail -n 20 "$LOGS/block_drc.log" >&2
  echo "run_flow: DRC failed" >&2
  exit 1
fi

# FIGURES
KIT_LIBERTY="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
python3 "$ROOT/flow/flow_figures.py" --results "$RESULTS" --reports "$REPORTS" --logs "$LOGS" \
  --sdc "$ROOT/flow/constraint.sdc" \
  --slow "$KIT_LIBERTY/sg13g2_stdcell_slow_1p08V_125C.lib" \
  --fast "$KIT_LIBERTY/sg13g2_stdcell_fast_1p32V_m40C.lib"
