#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow/run}")
python=${PYTHON:-python3}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# The run folder is emptied first, so it must lie under build/.
case "$work/" in
    "$root"/build/?*/) ;;
    *) echo "flow: run folder $work is not under $root/build" >&2; exit 1 ;;
esac
rm -rf "$work"
mkdir -p "$work"

# The flow runs from the run folder, because extraction leaves a file in the
# working directory. yosys-abc needs TMPDIR on /tmp.
cd "$work"
export TMPDIR=/tmp
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=4 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, log in $work/flow.log" >&2
    exit 1
fi

cd "$root"
"$python" benches/flow_readout.py "$work"
