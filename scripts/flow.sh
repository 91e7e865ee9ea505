#!/usr/bin/env bash
# Fouref sequencer through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
run=ihp-sg13g2/fouref_seq/base
threads=${FLOW_THREADS:-2}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not name an OpenROAD-flow-scripts folder" >&2
    exit 1
fi

# start from an empty work folder
# A report left by an earlier run must never stand in for one that this run failed to write.
rm -rf "$work"
mkdir -p "$work"

# run the stages
start=$SECONDS
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! make -C "$FLOW_HOME" "$stage" \
            DESIGN_CONFIG="$root/flow/config.mk" FOUREF_ROOT="$root" \
            WORK_HOME="$work" NUM_CORES="$threads" >>"$work/flow.log" 2>&1; then
        tail -n 40 "$work/flow.log" >&2
        echo "flow: stage $stage failed (log in $work/flow.log)" >&2
        exit 1
    fi
done
echo "flow: done in $((SECONDS - start)) s"

# read the figures
python3 "$root/scripts/flow_figures.py" "$work/reports/$run" "$work/logs/$run"
