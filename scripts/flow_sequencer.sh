#!/usr/bin/env bash
# Sequencer place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "${FLOW_WORK:-${SIGNOFF_DIR:-build}/flow}")

# Build the gate netlist from the RTL in the tree
echo "flow: synthesis"
make --no-print-directory build/sequencer/sequencer.v

# Start from an empty work folder so that no old report is read
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow and its DRC, printing each stage as it starts
orfs=(make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" PROJECT_ROOT="$root" NUM_CORES=2)
echo "flow: running the flow into $work"
start=$SECONDS
if ! "${orfs[@]}" finish drc 2>&1 | tee "$work/flow.log" \
        | sed -u -n -e 's/^Running \(.*\)\.tcl, stage \(.*\)/flow: stage \2/p' \
                    -e 's/.*def2stream\.py.*/flow: GDS/p' -e 's/.*in_gds=.*/flow: KLayout DRC/p'; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: done in $((SECONDS - start)) s"

# Print the figures from the flow's reports
python3 scripts/flow_figures.py "$work"
