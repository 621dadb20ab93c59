#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=${1:-$SIGNOFF_DIR/flow}
else
    work=${1:-$root/build/flow}
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
design=sky130hd/sequencer/base
results=$work/results/$design
reports=$work/reports/$design
log=$work/flow.log

# every run starts from synthesis
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$reports"

export FLOW_HOME=$flow_home
export NUM_CORES=2
export SEQUENCER_SDC=$root/flow/constraint.sdc

flow_make() {
    make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

cd "$work"
if ! flow_make finish >"$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "flow failed, see $log" >&2
    exit 1
fi

for corner in slow fast; do
    lib=$(flow_make -s "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
    if ! TIMING_CORNER=$corner TIMING_LIB=$lib RESULTS_DIR=$results \
            openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" \
            >"$reports/timing_$corner.rpt" 2>&1; then
        tail -n 20 "$reports/timing_$corner.rpt" >&2
        echo "timing at $corner failed" >&2
        exit 1
    fi
done

cd "$root"
python3 flow/metrics.py "$reports"
