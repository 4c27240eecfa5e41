#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow

# tools from the path, since the tools folder beside FLOW_HOME is empty here
for tool in openroad sta yosys; do
    command -v "$tool" > /dev/null || { echo "flow: $tool is not on the path" >&2; exit 1; }
done
OPENROAD_EXE=$(command -v openroad)
OPENSTA_EXE=$(command -v sta)
YOSYS_EXE=$(command -v yosys)
export OPENROAD_EXE OPENSTA_EXE YOSYS_EXE
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PYTHON_EXE=${PYTHON_EXE:-$(command -v python3)}
export WORK_HOME=$work
export NUM_CORES=${FLOW_CORES:-2}
export FLOW_FIGURES=$work/figures.txt

# openroad leaves stray files in its working folder, so it runs in build/flow
flow() {
    (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$@") >> "$work/flow.log" 2>&1
}

# start empty, so that no earlier result stands in for a failed run
rm -rf "$work"
mkdir -p "$work"

# Stock flow up to the final GDS. Its lvs target is not run, because as
# installed it writes "LVS not supported on this platform" and exits 0, and the
# platform's own deck stops in KLayout without the variables that it reads.
if ! flow synth floorplan place cts route finish; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see build/flow/flow.log" >&2
    exit 1
fi

# figures
if ! flow run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=7_slack; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: flow/slack.tcl failed, see build/flow/flow.log" >&2
    exit 1
fi
if [ "$(grep -cE '^[a-z_]+ = -?[0-9]+(\.[0-9]+)?$' "$FLOW_FIGURES")" -ne 5 ]; then
    echo "flow: build/flow/figures.txt does not hold five figures" >&2
    exit 1
fi
cat "$FLOW_FIGURES"
