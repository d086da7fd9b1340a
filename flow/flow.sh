#!/usr/bin/env bash
set -euo pipefail
[ $# -gt 0 ] || set -- finish drc
root=$PWD
work=$root/build/flow
mkdir -p "$work"

# The platform's DRC deck asks for 4 threads: a run-time copy on one.
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"

cd "$work"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" PACMIX_ROOT="$root" WORK_HOME="$work" \
  NUM_CORES=1 KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" \
  "$@"
