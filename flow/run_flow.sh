#!/bin/bash
# ortaf_ctrl through the stock OpenROAD flow
set -euo pipefail

root=$(pwd)
work=build/flow
cores=${NUM_CORES:-2}

# keep abc off a long TMPDIR, where it can hang
export TMPDIR=/tmp

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run_flow: FLOW_HOME does not hold the OpenROAD flow" >&2
  exit 1
fi

# start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# run the flow to the final report
echo "run_flow: flow in $work on $cores cores, log in $work/flow.log"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        ORTAF_ROOT="$root" WORK_HOME=. NUM_CORES="$cores" finish) >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run_flow: the flow failed" >&2
  exit 1
fi

# read the figures
python3 benches/scripts/flow_figures.py --work "$work"
