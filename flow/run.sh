#!/usr/bin/env bash
# Wake-up sequencer through the stock OpenROAD flow
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
threads=2

# tools and kit
[ -n "${FLOW_HOME:-}" ] || fail "\$FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)"
[ -f "$FLOW_HOME/Makefile" ] || fail "$FLOW_HOME/Makefile is missing"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || fail "$FLOW_HOME has no ihp-sg13g2 platform"
for tool in make yosys openroad klayout; do
    command -v "$tool" > /dev/null || fail "$tool is missing"
done
python=$root/.venv/bin/python
[ -x "$python" ] || fail "$python is missing (make venv)"

# run folder of its own; each run starts empty
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs
rm -rf "$work"
mkdir -p "$work/home"
variant=sequencer
log=$run/flow.log

# The flow runs in its work folder, with a home of its own (CI's HOME may be empty) and the
# tools named explicitly rather than looked up beside $FLOW_HOME.
echo "flow: running OpenROAD-flow-scripts in $work, log $log" >&2
started=$(date +%s)
status=0
(
    cd "$work"
    export HOME=$work/home
    export OMP_NUM_THREADS=$threads
    exec make --file="$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        SEQUENCER_ROOT="$root" \
        WORK_HOME="$work" \
        FLOW_VARIANT="$variant" \
        NUM_CORES="$threads" \
        YOSYS_EXE="$(command -v yosys)" \
        OPENROAD_EXE="$(command -v openroad)" \
        KLAYOUT_CMD="$(command -v klayout)" \
        finish
) > "$log" 2>&1 || status=$?
echo "flow: $(( $(date +%s) - started )) s" >&2
if [ "$status" -ne 0 ]; then
    tail -n 30 "$log" >&2
    fail "the flow failed with status $status; see $log"
fi

# figures from the flow's own reports
stem=ihp-sg13g2/wake_sequencer/$variant
cd "$root"
"$python" -m termdualband.flowreport \
    --logs "$work/logs/$stem" --reports "$work/reports/$stem" --results "$work/results/$stem" \
    --corners slow fast
