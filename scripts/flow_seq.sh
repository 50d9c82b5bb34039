#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow; prints its violations and worst slack
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow (the folder holding its Makefile)}"
: "${PDK_ROOT:?PDK_ROOT must be set}"

gates=build/healm_seq.v
spice=${SIGNOFF_NETLIST:-build/healm_seq.sp}
work=$root/build/flow
design=sky130hd/healm_seq

# A sign-off run gets its own variant, so it never meets the results of make flow
if [ -n "${SIGNOFF_DIR:-}" ]; then
    variant=signoff
else
    variant=base
fi

# Netlists
python3 scripts/flow_figures.py cells "$spice" "$gates"

# Every run starts empty, because the flow's make would otherwise reuse old stages
for folder in logs objects reports results; do
    rm -rf "$work/$folder/$design/$variant"
done
mkdir -p "$work"
log=$work/$variant.log

# Flow
# Two cores at most, as the machine is shared with other runs.
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/healm_seq.mk" WORK_HOME="$work" \
        FLOW_VARIANT="$variant" NUM_CORES=2 finish > "$log" 2>&1; then
    tail -30 "$log" >&2
    echo "flow_seq: the OpenROAD flow failed; its log is $log" >&2
    exit 1
fi
echo "flow_seq: flow done in $((SECONDS - start)) s"

# The flow must have placed the very netlist that was compared above
cmp -s "$gates" "$work/results/$design/$variant/1_2_yosys.v" || {
    echo "flow_seq: the flow did not start from $gates" >&2
    exit 1
}

# Figures
if [ -n "${SIGNOFF_DIR:-}" ]; then
    cp "$work/reports/$design/$variant/"{5_route_drc.rpt,drt_antennas.log,6_finish.rpt,6_corner_slack.rpt} \
        "$SIGNOFF_DIR/"
fi
python3 scripts/flow_figures.py figures "$work"/{reports,logs,results}/"$design/$variant"
