#!/bin/sh
# ==============================================================================
# run.sh  Stock OpenROAD flow of the search logic, then its figures
# ==============================================================================
set -eu
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"

# FLOW_WORK moves the work folder, for the tests
work=${FLOW_WORK:-build/flow}
rm -rf "$work"
mkdir -p "$work"

make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$(cd "$work" && pwd)" NUM_CORES=1 \
  > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
}

exec python3 flow/figures.py "$work"
