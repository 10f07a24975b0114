#!/bin/sh
set -e
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?is not set}"
work="$(pwd)/build/flow"

rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$(pwd)/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1 \
	|| { tail -n 40 "$work/flow.log"; echo "error: the flow stopped, see $work/flow.log"; exit 1; }

python3 tools/flowreport.py "$work"
