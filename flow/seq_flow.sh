#!/usr/bin/env bash
# LINTU sequencer through the stock OpenROAD flow on sky130hd, then its sign-off figures
set -euo pipefail

root=$PWD
work=$root/build/seq_flow
config=$root/flow/seq/config.mk

if [[ ! -f $config ]]; then
    echo "seq_flow: run from the project root ($config not found)" >&2
    exit 1
fi
if [[ -z ${FLOW_HOME:-} || ! -f $FLOW_HOME/Makefile ]]; then
    echo "seq_flow: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2
    exit 1
fi
if [[ -z ${PDK_ROOT:-} || ! -d $PDK_ROOT/sky130A ]]; then
    echo "seq_flow: PDK_ROOT has no sky130A" >&2
    exit 1
fi

# Detailed routing can change with the thread count, so we hold it at two
# to keep the layout the same on every machine.
cores=$(nproc)
if (( cores > 2 )); then
    cores=2
fi

rm -rf "$work"
mkdir -p "$work"

# flow to the final report
if ! TMPDIR=/tmp make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$cores" \
        >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "seq_flow: the flow failed (log in $work/flow.log)" >&2
    exit 1
fi

results=$work/results/sky130hd/lintu_seq/base
for file in 6_final.odb 6_final.gds; do
    if [[ ! -s $results/$file ]]; then
        echo "seq_flow: the flow left no $file" >&2
        exit 1
    fi
done

# figures
python3 "$root/flow/parse_flow.py" "$work"
